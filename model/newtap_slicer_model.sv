`timescale 1ns / 1ps

// One slicer with its trim DAC, from the per-code table of its corner
module newtap_slicer_model #(
  parameter TABLE = "model.tab",   // untyped: Icarus 13 binds no parameter to a string-typed one
  parameter SEED  = 1
) (
  input  logic       clk,
  input  real        vin,       // V, differential
  input  real        offset,    // V, added to the table's threshold
  input  logic [5:0] trim,
  output logic       sgn,
  output real        th         // V, present threshold
);

  real    threshold [0:63];
  real    delay_ns;
  real    noise_rms;
  real    noise;
  integer seed = SEED;
  bit     loaded = 0;

  newtap_table #(.TABLE(TABLE)) u_table ();

  initial begin
    wait (u_table.loaded);
    for (int k = 0; k < 64; k++)
      threshold[k] = u_table.trim[k];
    delay_ns  = u_table.delay * 1.0e9;
    noise_rms = u_table.noise;
    loaded    = 1;
  end

  // the trim DAC settles while clk is high, before the next decision
  always @(trim or offset or loaded)
    if (loaded && !$isunknown(trim))
      th = threshold[trim] + offset;

  // the SR latch powers up low and holds each decision through the reset phase
  initial sgn = 1'b0;

  always @(negedge clk) begin
    noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    if (!loaded || $isunknown(trim) || vin != vin)
      sgn <= #(delay_ns) 1'bx;
    else
      sgn <= #(delay_ns) (vin + noise > th);
  end

endmodule
