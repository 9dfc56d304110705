`timescale 1ps/1ps

// Local step selection of the offset bench logic, on an ideal slicer whose threshold
// table has one planted large step. The trim code stays at its reset value 32, so
// the held threshold is th[32]. With the input below it the bump must go down and
// measure th[32] - th[31]; with the input above it, up and th[33] - th[32].
module offset_step_tb;

  real   th [0:63];
  real   level, vin, th_held, th_bumped, step;
  logic  clk = 1'b0, rst_n = 1'b0, start = 1'b0, bump = 1'b0, dn = 1'b0, sgn;
  logic  [23:0] vout;
  logic  [5:0]  trim;
  logic  [14:0] code;
  logic         busy;
  integer       failures = 0;

  offset_cosim dut (.vin({clk, rst_n, 1'b0, 1'b0, start, bump, dn, sgn}), .vout(vout));
  assign {trim, code} = vout[20:0];
  assign busy = vout[21];

  always #25000 clk = ~clk;

  // slicer: decides on the search voltage while a search runs, else on the level
  always @(negedge clk) begin
    vin = busy ? (real'(code) - 16384.0) * 10e-6 : level;
    sgn = vin > th[trim];
  end

  task automatic search(output real result);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (16) @(negedge clk);
    result = (real'(code) - 16384.0) * 10e-6 + 5e-6;
  endtask

  task automatic run_case(input real input_level, input integer big_lo, input real expected);
    integer k;
    for (k = 0; k < 64; k = k + 1)
      th[k] = -46e-3 + 1.45e-3 * k + (k > big_lo ? 2.0e-3 : 0.0);
    level = input_level;
    rst_n = 1'b0; bump = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    search(th_held);
    dn = th_held > level;
    @(negedge clk) bump = 1'b1;
    repeat (2) @(negedge clk);
    search(th_bumped);
    step = dn ? th_held - th_bumped : th_bumped - th_held;
    if (trim !== (dn ? 6'd31 : 6'd33) || step < expected - 0.05e-3 || step > expected + 0.05e-3) begin
      $display("FAIL level %0.2f mV: code %0d, step %0.3f mV, expected %0.3f mV", level * 1e3, trim, step * 1e3, expected * 1e3);
      failures = failures + 1;
    end else
      $display("pass level %0.2f mV: code %0d, step %0.3f mV", level * 1e3, trim, step * 1e3);
  endtask

  initial begin
    // large step below the held code, input below the held threshold
    run_case(-1.0e-3, 31, 3.45e-3);
    // large step above the held code, input above the held threshold
    run_case(3.0e-3, 32, 3.45e-3);
    // same tables with the input on the other side: the small step is measured
    run_case(3.0e-3, 31, 1.45e-3);
    run_case(-1.0e-3, 32, 1.45e-3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
