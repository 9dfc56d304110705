`timescale 1ps/1ps

// Offset bench logic: newtap_logic around one slicer, with a threshold search.
// The slicer's sign feeds both the offset counter of e and the search, and the
// deck holds enable low while a search runs. bump moves the trim code by one while
// it is high, down if dn was high at its rising edge and up otherwise, so the local
// step is measured on the side of the held code where the input lies.
module offset_cosim (
  input  logic [7:0]  vin,
  output logic [23:0] vout
);

  logic clk, rst_n, enable, speed, start, bump, dn, sgn;
  assign {clk, rst_n, enable, speed, start, bump, dn, sgn} = vin;

  logic [5:0]   trim_e, trim_g, trim;
  logic [6:0]   weight;
  logic [126:0] therm, therm_n;
  logic [14:0]  code;
  logic         busy;
  logic         railed;
  logic         xflag = 1'b0;

  newtap_logic u_logic (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .speed  (speed),
    .sgn_e  (sgn),
    .sgn_g  (1'b0),
    .trim_e (trim_e),
    .trim_g (trim_g),
    .weight (weight),
    .therm  (therm),
    .therm_n(therm_n)
  );

  threshold_search u_search (
    .clk   (clk),
    .start (start),
    .sgn   (sgn),
    .code  (code),
    .busy  (busy),
    .railed(railed)
  );

  logic down = 1'b0;

  always @(posedge bump)
    down <= dn;

  always_comb begin
    trim = trim_e;
    if (bump && down && trim_e != 6'd0)
      trim = trim_e - 6'd1;
    else if (bump && !down && trim_e != 6'd63)
      trim = trim_e + 6'd1;
  end

  // unknown sign or output once reset is released
  always @(posedge clk)
    if (rst_n === 1'b1 && (^{sgn, railed, busy, trim, code} === 1'bx))
      xflag <= 1'b1;

  assign vout = {xflag, railed, busy, trim, code};

endmodule
