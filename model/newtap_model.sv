`timescale 1ns / 1ps

// One NEWTAP tap: two slicers with their trim DACs, the unchanged logic and the weight DAC
module newtap_model #(
  parameter string TABLE = "model.tab",
  parameter int    SEED  = 1
) (
  input  logic       clk, rst_n, enable, speed,
  input  real        e_in, g_in,          // differential slicer inputs, V
  input  real        offset_e, offset_g,  // extra slicer offsets, V
  output logic       sgn_e, sgn_g,
  output logic [5:0] trim_e, trim_g,
  output logic [6:0] weight,
  output real        th_e, th_g,          // present slicer thresholds, V (table + offset)
  output real        iw                   // iwp - iwn, A
);

  logic [126:0] therm;
  logic [126:0] therm_n;

  // each slicer its own noise sequence
  newtap_slicer_model #(.TABLE(TABLE), .SEED(2 * SEED)) u_slicer_e (
    .clk   (clk),
    .vin   (e_in),
    .offset(offset_e),
    .trim  (trim_e),
    .sgn   (sgn_e),
    .th    (th_e)
  );

  newtap_slicer_model #(.TABLE(TABLE), .SEED(2 * SEED + 1)) u_slicer_g (
    .clk   (clk),
    .vin   (g_in),
    .offset(offset_g),
    .trim  (trim_g),
    .sgn   (sgn_g),
    .th    (th_g)
  );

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

  newtap_wdac_model #(.TABLE(TABLE)) u_wdac (
    .therm(therm),
    .iw   (iw)
  );

endmodule
