`timescale 1ps/1ps

// Trim range bench logic: threshold searches at a fixed schedule of trim codes.
// A start runs searches of 17 cycles each at codes 32, 0, 63, 31, 33, c_lo, c_lo + 1,
// c_hi and c_hi + 1. At a search's first edge trim takes its code and the search
// begins. After 15 decisions the result holds with busy low for two cycles.
// c_lo and c_hi put the threshold nearest -34 mV and +34 mV on the straight line
// through the results at codes 0 and 63. With local high, c_hi is 47 instead, so the
// last two searches give the step at 47/48 for the seed sweep of the local steps.
module range_cosim (
  input  logic [3:0]  vin,
  output logic [23:0] vout
);

  localparam int SEARCHES = 9;
  localparam int CYCLES = 17;

  logic clk, start, local_codes, sgn;
  assign {clk, start, local_codes, sgn} = vin;

  logic        running = 1'b0;
  logic [3:0]  index = '0;
  logic [4:0]  cycle = '0;
  logic [5:0]  trim = 6'd32;
  logic [14:0] result_low = '0;
  logic [14:0] result_high = '0;
  logic        armed = 1'b0;
  logic        xflag = 1'b0;

  logic        search_start;
  logic [14:0] code;
  logic        busy;
  logic        railed;

  // code whose interpolated threshold lies nearest a target in millivolts
  function automatic logic [5:0] code_at(input real target_mv);
    real low_mv, high_mv, position;
    low_mv  = (result_low + 0.5 - 16384.0) * 0.01;
    high_mv = (result_high + 0.5 - 16384.0) * 0.01;
    if (high_mv == low_mv)
      return 6'd0;
    position = 63.0 * (target_mv - low_mv) / (high_mv - low_mv);
    if (position < 0.0)
      return 6'd0;
    if (position > 62.0)
      return 6'd62;
    return 6'($rtoi(position + 0.5));
  endfunction

  function automatic logic [5:0] scheduled(input logic [3:0] n);
    case (n)
      4'd0: return 6'd32;
      4'd1: return 6'd0;
      4'd2: return 6'd63;
      4'd3: return 6'd31;
      4'd4: return 6'd33;
      4'd5: return code_at(-34.0);
      4'd6: return code_at(-34.0) + 6'd1;
      4'd7: return local_codes ? 6'd47 : code_at(34.0);
      default: return local_codes ? 6'd48 : code_at(34.0) + 6'd1;
    endcase
  endfunction

  assign search_start = running ? (cycle == CYCLES - 1 && index != SEARCHES - 1) : start;

  threshold_search u_search (
    .clk   (clk),
    .start (search_start),
    .sgn   (sgn),
    .bits  (4'd15),
    .code  (code),
    .busy  (busy),
    .railed(railed)
  );

  // schedule
  always @(posedge clk) begin
    if (!running) begin
      if (start) begin
        running <= 1'b1;
        index   <= '0;
        cycle   <= '0;
        trim    <= scheduled(4'd0);
      end
    end else if (cycle != CYCLES - 1) begin
      cycle <= cycle + 5'd1;
      if (cycle == 5'd15 && index == 4'd1)
        result_low <= code;
      if (cycle == 5'd15 && index == 4'd2)
        result_high <= code;
    end else if (index != SEARCHES - 1) begin
      index <= index + 4'd1;
      cycle <= '0;
      trim  <= scheduled(index + 4'd1);
    end else begin
      running <= 1'b0;
    end
  end

  // unknown sign or output, checked once the schedule has been started
  always @(posedge clk) begin
    if (armed && (^{sgn, railed, busy, trim, code} === 1'bx))
      xflag <= 1'b1;
    if (start === 1'b1)
      armed <= 1'b1;
  end

  assign vout = {xflag, railed, busy, trim, code};

endmodule
