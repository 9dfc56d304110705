`timescale 1ns / 1ps

// Known answers of the slicer and weight DAC models
module model_blocks_tb;

`ifndef QUIET_TABLE
  `define QUIET_TABLE "model_table_quiet.tab"
`endif
`ifndef NOISY_TABLE
  `define NOISY_TABLE "model_table_linear.tab"
`endif

  logic         clk = 1'b1;
  logic [5:0]   trim = 6'd32;
  real          vin = 0.0, offset = 0.0, th, th_noisy;
  logic         sgn, sgn_noisy;
  logic [126:0] therm = '0;
  real          iw;
  integer       failures = 0, ones = 0;

  newtap_slicer_model #(.TABLE(`QUIET_TABLE), .SEED(1)) u_quiet (
    .clk(clk), .vin(vin), .offset(offset), .trim(trim), .sgn(sgn), .th(th));
  newtap_slicer_model #(.TABLE(`NOISY_TABLE), .SEED(5)) u_noisy (
    .clk(clk), .vin(vin), .offset(0.0), .trim(trim), .sgn(sgn_noisy), .th(th_noisy));
  newtap_wdac_model #(.TABLE(`QUIET_TABLE)) u_wdac (.therm(therm), .iw(iw));

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s (sgn %b, th %g, iw %g)", what, sgn, th, iw);
    end
  endtask

  always #25 clk = ~clk;

  initial begin
    // quiet table: threshold (code - 31.5) * 1.5 mV, decision 2 ns after the falling edge
    #5;
    check(th > 0.74e-3 && th < 0.76e-3, "threshold at code 32");
    trim = 6'd0;
    #1;
    check(th > -47.26e-3 && th < -47.24e-3, "threshold at code 0 as soon as the code moves");
    trim = 6'd32;
    vin = 1.75e-3;

    @(negedge clk);
    #1.9 check(sgn == 1'b0, "sign before the decision delay");
    #0.2 check(sgn == 1'b1, "sign after the decision delay");

    // the input falls in the high phase, after the decision: the sign holds
    @(posedge clk);
    vin = -0.25e-3;
    #5 check(sgn == 1'b1, "sign holds while clk is high");
    @(negedge clk);
    #3 check(sgn == 1'b0, "input below the threshold");

    // the own offset raises the threshold
    vin = 1.75e-3;
    offset = 2.0e-3;
    #1 check(th > 2.74e-3 && th < 2.76e-3, "threshold with the offset");
    @(negedge clk);
    #3 check(sgn == 1'b0, "offset above the input");
    offset = -2.0e-3;
    trim = 6'd33;
    @(negedge clk);
    #3 check(sgn == 1'b1, "offset below the input");
    offset = 0.0;

    // weight DAC: k ones give the level of code k, -20 uA + k * 40/127 uA
    therm = '0;
    #1 check(iw > -20.01e-6 && iw < -19.99e-6, "weight code 0");
    therm = (127'(1) << 100) - 127'(1);
    #1 check(iw > 11.49e-6 && iw < 11.51e-6, "weight code 100");
    therm = '1;
    #1 check(iw > 19.99e-6 && iw < 20.01e-6, "weight code 127");

    // noisy table, 0.3 mV rms: 0.3 mV above the threshold gives ones with P = 0.841
    trim = 6'd32;
    #1 vin = th_noisy + 0.3e-3;
    repeat (4000) begin
      @(negedge clk);
      #3 ones += sgn_noisy;
    end
    check(ones > 3240 && ones < 3490, $sformatf("noise rms, %0d ones in 4000", ones));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
