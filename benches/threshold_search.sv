`timescale 1ps/1ps

// Successive-approximation threshold search, 15 decisions of 10 uV over +-163.84 mV.
// The deck applies vd = (code - 16384) * 10 uV to the slicer. A start sets code =
// 16384, and each of the next 15 rising edges clears the trial bit if the input was
// above the threshold and tries the next lower bit, so the threshold ends in
// [code, code + 1) LSB. A result of 0 or 32767 sets railed, which stays set.
module threshold_search (
  input  logic        clk,
  input  logic        start,
  input  logic        sgn,
  output logic [14:0] code = 15'd16384,
  output logic        busy = 1'b0,
  output logic        railed = 1'b0
);

  logic [3:0] trial = 4'd14;

  always @(posedge clk) begin
    logic [14:0] next;

    if (start && !busy) begin
      code  <= 15'd16384;
      trial <= 4'd14;
      busy  <= 1'b1;
    end else if (busy) begin
      next = code;
      // an unknown sign keeps the bit, so the code stays known and xflag reports it
      if (sgn === 1'b1)
        next[trial] = 1'b0;
      if (trial != 0) begin
        next[trial - 1] = 1'b1;
        trial <= trial - 4'd1;
      end else begin
        busy <= 1'b0;
        if (next == 15'd0 || next == 15'h7fff)
          railed <= 1'b1;
      end
      code <= next;
    end
  end

endmodule
