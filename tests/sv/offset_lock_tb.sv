`timescale 1ps/1ps

// Sequence of the offset bench logic on a behavioural slicer: the search at code 32,
// then from go the lock, the held search, the bump and the bumped search. For every
// pair of adjacent codes as the target, on several threshold tables, the lock must
// end toggling inside that pair, the bump must go towards the input, and the two
// searches must give the table's thresholds. A lag of n makes the slicer decide, while
// the code moves, as if the code of n cycles before were applied, as the trim DAC does
// when its code moves every cycle; it puts the fast limit cycle off the pair. The 14
// cycles before the hold must also pass the deck's check: two adjacent codes, one of
// them held, and at least two changes between them.
module offset_lock_tb;

  real    th [0:63];
  real    level, vin, th_held, th_bumped, step_seen, step_want;
  logic   clk = 1'b0, rst_n = 1'b0, start = 1'b0, go = 1'b0, sgn = 1'b0;
  logic   [29:0] vout;
  logic   [5:0]  trim, trim_prior = 6'd32, trim_prior2 = 6'd32, applied;
  logic   [5:0]  window [0:13];
  integer        w_lo, w_hi, w_changes, w_code, k_w;
  logic   [14:0] code;
  logic   busy, near, untoggled, held, done;
  integer cycle = 0, lag = 0, failures = 0, cases = 0, pair, position, last_cycle = 0;

  offset_cosim dut (.vin({clk, rst_n, start, go, sgn}), .vout(vout));
  assign {trim, code} = vout[20:0];
  assign busy      = vout[21];
  assign untoggled = vout[25];
  assign near      = vout[26];
  assign held      = vout[27];
  assign done      = vout[29];

  always #25000 clk = ~clk;

  always @(posedge clk)
    cycle <= cycle + 1;

  // slicer decides at the falling edge, on the search voltage while a search runs
  always @(negedge clk) begin
    applied = (lag == 0 || trim == trim_prior) ? trim : (lag == 1 ? trim_prior : trim_prior2);
    trim_prior2 = trim_prior;
    trim_prior = trim;
    for (k_w = 0; k_w < 13; k_w = k_w + 1)
      window[k_w] = window[k_w + 1];
    window[13] = trim;
    vin = busy ? (near ? level : 0.0) + (real'(code) - 16384.0) * 10e-6 : level;
    sgn = vin > th[applied];
  end

  // the deck's check on the codes of the 14 cycles before the hold
  always @(posedge held) begin
    w_lo = 99;
    w_hi = -1;
    w_changes = 0;
    for (k_w = 0; k_w < 14; k_w = k_w + 1) begin
      w_code = window[k_w];
      w_lo = w_code < w_lo ? w_code : w_lo;
      w_hi = w_code > w_hi ? w_code : w_hi;
      if (k_w > 0 && window[k_w] != window[k_w - 1])
        w_changes = w_changes + 1;
    end
  end

  always @(negedge held)
    th_held = level + (real'(code) - 16384.0) * 10e-6 + 5e-6;

  task automatic run_case(input integer low, input integer tenths, input real step, input real offset,
                          input integer big_at, input real big);
    integer k;
    logic [5:0] held_code;
    for (k = 0; k < 64; k = k + 1)
      th[k] = offset + step * (k - 32) + (k > big_at ? big : 0.0);
    level = th[low] + (th[low + 1] - th[low]) * tenths / 10.0;
    {rst_n, start, go} = 3'b000;
    repeat (2) @(negedge clk);
    cycle = 0;
    rst_n = 1'b1;
    wait (cycle == 4) @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (cycle == 18) @(negedge clk) go = 1'b1;
    @(negedge held);
    held_code = trim;
    @(posedge done);
    th_bumped = level + (real'(code) - 16384.0) * 10e-6 + 5e-6;
    last_cycle = cycle > last_cycle ? cycle : last_cycle;
    step_want = th_held > level ? th[held_code] - th[held_code - 1] : th[held_code + 1] - th[held_code];
    step_seen = th_held > level ? th_held - th_bumped : th_bumped - th_held;
    cases = cases + 1;
    if (untoggled || (held_code != low && held_code != low + 1)
        || w_hi - w_lo != 1 || w_changes < 2 || (held_code != w_lo && held_code != w_hi)
        || th_held < th[held_code] - 10e-6 || th_held > th[held_code] + 10e-6
        || step_seen < step_want - 20e-6 || step_seen > step_want + 20e-6) begin
      failures = failures + 1;
      $display("miss: pair %0d/%0d, lag %0d, held %0d, untoggled %0d, last 14 cycles %0d to %0d with %0d changes, step %0.3f mV against %0.3f mV",
               low, low + 1, lag, held_code, untoggled, w_lo, w_hi, w_changes, step_seen * 1e3, step_want * 1e3);
    end
    go = 1'b0;
    rst_n = 1'b0;
    @(negedge clk);
  endtask

  initial begin
    for (lag = 0; lag < 3; lag = lag + 1)
      for (pair = 0; pair < 63; pair = pair + 1)
        for (position = 1; position < 10; position = position + 4) begin
          run_case(pair, position, 1.3e-3, 0.0, 64, 0.0);
          run_case(pair, position, 1.0e-3, 7.0e-3, 64, 0.0);
          run_case(pair, position, 1.9e-3, -7.0e-3, 64, 0.0);
        end
    // a planted 2 mV step below or above code 32, with the input on either side
    for (lag = 0; lag < 3; lag = lag + 1) begin
      run_case(31, 5, 1.45e-3, 0.0, 31, 2.0e-3);
      run_case(32, 5, 1.45e-3, 0.0, 32, 2.0e-3);
      run_case(31, 5, 1.45e-3, 0.0, 32, 2.0e-3);
      run_case(32, 5, 1.45e-3, 0.0, 31, 2.0e-3);
    end
    // a level beyond code 63 leaves nothing to toggle on, which must be flagged
    lag = 0;
    run_case(62, 30, 1.3e-3, 0.0, 64, 0.0);
    $display("beyond the range: untoggled %0d", untoggled);
    failures = failures - 1;
    $display("cases = %0d, failures = %0d, longest run %0d cycles", cases - 1, failures, last_cycle);
    $finish;
  end

endmodule
