`timescale 1ps/1ps

// Whole-circuit bench logic: newtap_logic between the two slicers and the weight DAC.
// The Icarus shim of d_cosim carries at most 32 bits a port, so the 274-bit
// output vector leaves in words, highest first. The node list of the instance
// is the same as for one vector {xflag, trim_e, trim_g, weight, therm, therm_n}.
module newtap_cosim (
  input  logic [5:0]  vin,
  output logic [17:0] vout_8,
  output logic [31:0] vout_7,
  output logic [31:0] vout_6,
  output logic [31:0] vout_5,
  output logic [31:0] vout_4,
  output logic [31:0] vout_3,
  output logic [31:0] vout_2,
  output logic [31:0] vout_1,
  output logic [31:0] vout_0
);

  logic clk, rst_n, enable, speed, sgn_e, sgn_g;
  assign {clk, rst_n, enable, speed, sgn_e, sgn_g} = vin;

  logic [5:0]   trim_e, trim_g;
  logic [6:0]   weight;
  logic [126:0] therm, therm_n;
  logic         xflag = 1'b0;
  logic [273:0] vout;

  newtap_logic u_logic (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .speed  (speed),
    .sgn_e  (sgn_e),
    .sgn_g  (sgn_g),
    .trim_e (trim_e),
    .trim_g (trim_g),
    .weight (weight),
    .therm  (therm),
    .therm_n(therm_n)
  );

  // unknown sign or output once reset is released
  always @(posedge clk)
    if (rst_n === 1'b1 && (^{sgn_e, sgn_g, trim_e, trim_g, weight, therm, therm_n} === 1'bx))
      xflag <= 1'b1;

  assign vout = {xflag, trim_e, trim_g, weight, therm, therm_n};
  assign {vout_8, vout_7, vout_6, vout_5, vout_4, vout_3, vout_2, vout_1, vout_0} = vout;

endmodule
