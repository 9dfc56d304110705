`timescale 1ps/1ps

// Successive-approximation threshold search of `bits` decisions of 10 uV, centred on
// code 16384, so a search of 15 decisions spans +-163.84 mV and one of 11 spans
// +-10.24 mV. The deck applies vd = centre + (code - 16384) * 10 uV to the slicer.
// A start sets the trial code to 16384, and each of the next `bits` rising edges
// clears the trial bit if the input was above the threshold and tries the next
// lower bit, so the threshold ends in [code, code + 1) LSB. A result at either end
// of the span sets railed, which stays set.
module threshold_search (
  input  logic        clk,
  input  logic        start,
  input  logic        sgn,
  input  logic [3:0]  bits,
  output logic [14:0] code = 15'd16384,
  output logic        busy = 1'b0,
  output logic        railed = 1'b0
);

  logic [3:0]  trial = 4'd14;
  logic [14:0] span_code = 15'd16384;
  logic [14:0] base = 15'd0;

  always @(posedge clk) begin
    logic [14:0] next;
    logic [14:0] half;

    if (start && !busy) begin
      half      = 15'd1 << (bits - 4'd1);
      span_code <= half;
      base      <= 15'd16384 - half;
      code      <= 15'd16384;
      trial     <= bits - 4'd1;
      busy      <= 1'b1;
    end else if (busy) begin
      next = span_code;
      // an unknown sign keeps the bit, so the code stays known and xflag reports it
      if (sgn === 1'b1)
        next[trial] = 1'b0;
      if (trial != 0) begin
        next[trial - 1] = 1'b1;
        trial <= trial - 4'd1;
      end else begin
        busy <= 1'b0;
        if (next == 15'd0 || next == (15'h7fff >> (4'd15 - bits)))
          railed <= 1'b1;
      end
      span_code <= next;
      code      <= base + next;
    end
  end

endmodule
