`timescale 1ns / 1ps

// One tap's error offset loop on a scheduled input, for the model's cutoff, lock and settling runs
module model_offset_tb;

`ifndef NEWTAP_TABLE
  `define NEWTAP_TABLE "model.tab"
`endif
`ifndef NEWTAP_SEED
  `define NEWTAP_SEED 1
`endif

  localparam real PI = 3.14159265358979;

  logic       clk = 1'b1, rst_n = 1'b0, enable = 1'b0, speed = 1'b0;
  real        e_in = 0.0, g_in = 0.0, offset_e = 0.0, offset_g = 0.0;
  logic       sgn_e, sgn_g;
  logic [5:0] trim_e, trim_g;
  logic [6:0] weight;
  real        th_e, th_g, iw;

  newtap_model #(.TABLE(`NEWTAP_TABLE), .SEED(`NEWTAP_SEED)) dut (.*);

  // schedule in cycles; rising edge k is at k * period, and a control pin changes half a
  // cycle before its edge
  real    period_ns = 50.0;
  integer cycles, reset_cycle = 2, slow_cycle = -1, hold_cycle = -1, push_until = 0;
  real    push_level = 0.0;

  // input after the push: dc + amp * shape(2 pi freq t + phase), dc stepped by step every
  // step_every cycles (0 no steps)
  string  shape = "sine";
  real    amp = 0.0, freq = 1.9e6, phase = 0.0, dc = 0.0, step = 0.0;
  integer step_every = 0;

  string  log_path = "", record_path = "";
  integer log_fd = 0, record_fd = 0;
  integer cycle = 0;
  real    record_old;
  bit     configured = 0;

  function automatic real wave(real t_ns);
    real    t, turns, level;
    integer segment;
    t = (t_ns - push_until * period_ns) * 1.0e-9;
    if (t < 0.0)
      return push_level;
    level = dc;
    if (step_every > 0) begin
      segment = $rtoi($floor(t_ns / period_ns - push_until)) / step_every;
      if (segment % 2)
        level = dc + step;
    end
    turns = freq * t + phase / (2.0 * PI);
    turns = turns - $floor(turns);
    if (shape == "sine")
      return level + amp * $sin(2.0 * PI * turns);
    else if (shape == "square")
      return level + (turns < 0.5 ? amp : -amp);
    else
      return level + (turns < 0.25 ? amp : -amp);
  endfunction

  initial begin
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "no +cycles");
    void'($value$plusargs("period=%g", period_ns));
    void'($value$plusargs("reset_cycle=%d", reset_cycle));
    void'($value$plusargs("slow_cycle=%d", slow_cycle));
    void'($value$plusargs("hold_cycle=%d", hold_cycle));
    void'($value$plusargs("push_until=%d", push_until));
    void'($value$plusargs("push_level=%g", push_level));
    void'($value$plusargs("shape=%s", shape));
    void'($value$plusargs("amp=%g", amp));
    void'($value$plusargs("freq=%g", freq));
    void'($value$plusargs("phase=%g", phase));
    void'($value$plusargs("dc=%g", dc));
    void'($value$plusargs("step=%g", step));
    void'($value$plusargs("step_every=%d", step_every));
    void'($value$plusargs("offset=%g", offset_e));
    void'($value$plusargs("log=%s", log_path));
    void'($value$plusargs("record=%s", record_path));
    if (shape != "sine" && shape != "square" && shape != "pulse")
      $fatal(1, "unknown +shape=%s", shape);
    if (log_path != "") begin
      log_fd = $fopen(log_path, "w");
      if (log_fd == 0) $fatal(1, "cannot write %s", log_path);
    end
    if (record_path != "") begin
      record_fd = $fopen(record_path, "w");
      if (record_fd == 0) $fatal(1, "cannot write %s", record_path);
    end
    e_in = wave(0.5 * period_ns);
    configured = 1;
  end

  initial begin
    wait (configured);
    forever #(period_ns / 2.0) clk = ~clk;
  end

  // the slicer samples at the falling edge, so the input is set for that instant
  always @(posedge clk) begin
    cycle <= cycle + 1;
    e_in = wave($realtime + 0.5 * period_ns);
  end

  // the record ends at the last rising edge, as the deck's transient does
  always @(posedge clk)
    if (cycle + 1 == cycles) begin
      if (record_fd) begin
        $fdisplay(record_fd, "%.9e %.4f", $realtime * 1.0e-9, 0.01 * record_old);
        $fclose(record_fd);
      end
      if (log_fd)
        $fclose(log_fd);
      $finish;
    end

  always @(negedge clk) begin
    if (cycle + 1 == reset_cycle) begin
      rst_n <= 1'b1;
      enable <= 1'b1;
    end
    if (slow_cycle >= 0 && cycle + 1 >= slow_cycle)
      speed <= 1'b1;
    if (hold_cycle >= 0 && cycle + 1 >= hold_cycle)
      enable <= 1'b0;
    if (log_fd && cycle >= reset_cycle)
      $fdisplay(log_fd, "%0d %0d %0d %.6e %.6e", cycle, dut.u_logic.offset_e, trim_e, th_e, e_in);
  end

  // code record as ngspice writes it, from time 0 at the reset code, a 1 ps edge at every change
  bit record_started = 0;

  always @(trim_e)
    if (record_fd && !$isunknown(trim_e) && !record_started) begin
      $fdisplay(record_fd, "%.9e %.4f", 0.0, 0.01 * trim_e);
      record_old = trim_e;
      record_started = 1;
    end else if (record_fd && !$isunknown(trim_e) && trim_e != record_old) begin
      $fdisplay(record_fd, "%.9e %.4f", $realtime * 1.0e-9, 0.01 * record_old);
      $fdisplay(record_fd, "%.9e %.4f", ($realtime + 0.001) * 1.0e-9, 0.01 * trim_e);
      record_old = trim_e;
    end

endmodule
