`timescale 1ns / 1ps

// Two-tap model matching, y = w1 x1 + w2 x2 towards fixed reference weights
module model_mse_tb;

`ifndef NEWTAP_TABLE
  `define NEWTAP_TABLE "model.tab"
`endif
`ifndef NEWTAP_SEED
  `define NEWTAP_SEED 1
`endif

  localparam real PI = 3.14159265358979;

  logic       clk = 1'b1, rst_n = 1'b0, enable = 1'b0, speed = 1'b0;
  real        x1, x2, d, y, e;
  real        e_in = 0.0, g1_in = 0.0, g2_in = 0.0, slicer_offset = 0.0;
  logic       sgn_e1, sgn_g1, sgn_e2, sgn_g2;
  logic [5:0] trim_e1, trim_g1, trim_e2, trim_g2;
  logic [6:0] weight1, weight2;
  real        th_e1, th_g1, th_e2, th_g2, iw1, iw2;

  newtap_model #(.TABLE(`NEWTAP_TABLE), .SEED(2 * `NEWTAP_SEED)) tap1 (
    .clk(clk), .rst_n(rst_n), .enable(enable), .speed(speed),
    .e_in(e_in), .g_in(g1_in), .offset_e(slicer_offset), .offset_g(slicer_offset),
    .sgn_e(sgn_e1), .sgn_g(sgn_g1), .trim_e(trim_e1), .trim_g(trim_g1), .weight(weight1),
    .th_e(th_e1), .th_g(th_g1), .iw(iw1)
  );

  newtap_model #(.TABLE(`NEWTAP_TABLE), .SEED(2 * `NEWTAP_SEED + 1)) tap2 (
    .clk(clk), .rst_n(rst_n), .enable(enable), .speed(speed),
    .e_in(e_in), .g_in(g2_in), .offset_e(slicer_offset), .offset_g(slicer_offset),
    .sgn_e(sgn_e2), .sgn_g(sgn_g2), .trim_e(trim_e2), .trim_g(trim_g2), .weight(weight2),
    .th_e(th_e2), .th_g(th_g2), .iw(iw2)
  );

  // schedule in cycles; rising edge k at k * period, x2 a quarter IF period behind x1,
  // the same input offset on every slicer input and the same own offset in every slicer
  real    period_ns = 50.0;
  integer cycles, reset_cycle = 2, slow_cycle = -1, log_from = 0;
  real    amp = 0.015, freq = 1.9e6, phase = 0.0;
  real    w1_ref = 0.5, w2_ref = -0.3, full_scale = 20.0e-6, input_offset = 0.010;
  integer hold_offsets = 0;

  string  log_path = "";
  integer log_fd = 0;
  integer cycle = 0;
  real    edge_ns;
  bit     configured = 0;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "no +cycles");
    if (!$value$plusargs("log=%s", log_path))
      $fatal(1, "no +log");
    void'($value$plusargs("period=%g", period_ns));
    void'($value$plusargs("reset_cycle=%d", reset_cycle));
    void'($value$plusargs("slow_cycle=%d", slow_cycle));
    void'($value$plusargs("log_from=%d", log_from));
    void'($value$plusargs("amp=%g", amp));
    void'($value$plusargs("freq=%g", freq));
    void'($value$plusargs("phase=%g", phase));
    void'($value$plusargs("w1=%g", w1_ref));
    void'($value$plusargs("w2=%g", w2_ref));
    void'($value$plusargs("full_scale=%g", full_scale));
    void'($value$plusargs("input_offset=%g", input_offset));
    void'($value$plusargs("slicer_offset=%g", slicer_offset));
    void'($value$plusargs("hold_offsets=%d", hold_offsets));
    log_fd = $fopen(log_path, "w");
    if (log_fd == 0)
      $fatal(1, "cannot write %s", log_path);

    // offset loops held at mid code, weights free: the counters keep their reset value
    if (hold_offsets) begin
      force tap1.u_logic.u_offset_e.count = 12'd2080;
      force tap1.u_logic.u_offset_g.count = 12'd2080;
      force tap2.u_logic.u_offset_e.count = 12'd2080;
      force tap2.u_logic.u_offset_g.count = 12'd2080;
    end
    configured = 1;
  end

  initial begin
    wait (configured);
    forever #(period_ns / 2.0) clk = ~clk;
  end

  // inputs for the coming falling edge, once the weight currents of this edge have moved
  task automatic set_inputs(input real t_ns);
    real t;
    t = t_ns * 1.0e-9;
    x1 = amp * $sin(2.0 * PI * freq * t + phase);
    x2 = amp * $sin(2.0 * PI * freq * t + phase - 0.5 * PI);
    d  = w1_ref * x1 + w2_ref * x2;
    y  = (iw1 * x1 + iw2 * x2) / full_scale;
    e  = d - y;
    e_in  = e + input_offset;
    g1_in = x1 + input_offset;
    g2_in = x2 + input_offset;
  endtask

  initial begin
    wait (configured);
    #(0.001);
    set_inputs(0.5 * period_ns);
  end

  always @(posedge clk) begin
    edge_ns = $realtime;
    cycle <= cycle + 1;
    #(0.001);
    set_inputs(edge_ns + 0.5 * period_ns);
  end

  always @(negedge clk) begin
    if (cycle + 1 == reset_cycle) begin
      rst_n <= 1'b1;
      enable <= 1'b1;
    end
    if (slow_cycle >= 0 && cycle + 1 >= slow_cycle)
      speed <= 1'b1;
    if (cycle >= reset_cycle && cycle >= log_from)
      $fdisplay(log_fd, "%0d %0d %0d %0d %0d %0d %0d %.6e", cycle, weight1, weight2,
                trim_e1, trim_g1, trim_e2, trim_g2, e);
    if (cycle + 1 == cycles) begin
      $fclose(log_fd);
      $finish;
    end
  end

endmodule
