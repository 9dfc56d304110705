`timescale 1ns / 1ps

// Weight DAC, iwp - iwn of the unary code that the thermometer sets
module newtap_wdac_model #(
  parameter TABLE = "model.tab"    // untyped: Icarus 13 binds no parameter to a string-typed one
) (
  input  logic [126:0] therm,
  output real          iw       // A, iwp - iwn
);

  real level [0:127];
  int  code;
  bit  loaded = 0;

  newtap_table #(.TABLE(TABLE)) u_table ();

  initial begin
    wait (u_table.loaded);
    for (int k = 0; k < 128; k++)
      level[k] = u_table.wdac[k];
    loaded = 1;
  end

  // unknown before reset, when iw stays at zero
  initial iw = 0.0;

  always @(therm or loaded)
    if (loaded && !$isunknown(therm)) begin
      code = $countones(therm);
      if (therm != (127'(1) << code) - 127'(1))
        $error("weight thermometer code with a bubble: %b", therm);
      iw = level[code];
    end

endmodule
