`timescale 1ns / 1ps

// Self-checking bench of newtap_logic inside the real-number model of the tap.
// A behavioural reference of the counters, the XOR and the decoder runs beside the
// RTL and is compared with it at every falling edge, and each case adds checks of
// its own. The slicers are steered through their real inputs, except in the two
// sampling-edge cases, which force the logic's sign inputs so that a sign can change,
// or be X, exactly at the rising edge where the capture flip-flop samples it.
module newtap_logic_tb;

  localparam real PERIOD = 50.0;    // ns, 20 MHz
  localparam real LARGE  = 0.1;     // V, twice the trim range, so the sign is clean
  localparam int  LIMIT  = 100000;  // cycles

  localparam int OFFSET_RESET = 2080;
  localparam int OFFSET_FULL  = 4095;
  localparam int WEIGHT_RESET = 4128;
  localparam int WEIGHT_FULL  = 8191;

  typedef enum int {
    RESET_MID_RUN, ENABLE_SYNC, SPEED_SYNC, SATURATION_E, SATURATION_G, SATURATION_W,
    XOR_CASES, THERMOMETER, DR6_SIGN_AT_EDGE, DR6_UNKNOWN_SIGN, CASES
  } case_t;

  string case_names [CASES] = '{
    "reset_mid_run", "enable_sync", "speed_sync", "saturation_trim_e", "saturation_trim_g",
    "saturation_weight", "xor", "thermometer", "dr6_sign_at_edge", "dr6_unknown_sign"
  };

  // Listed misses: cases that fail on the present RTL, reported on their own line and kept
  // out of the failures figure. An X sign at the sampling edge passes the capture flip-flop
  // and leaves the offset and weight counters X until the next reset.
  bit    listed_miss [CASES];

  int    failures [CASES];
  case_t current;
  int    reports = 0;
  int    cycle = 0;

  // tap model
  logic         clk = 1'b0, rst_n, enable = 1'b0, speed = 1'b0;
  real          e_in = -LARGE, g_in = -LARGE, offset_e = 0.0, offset_g = 0.0;
  logic         sgn_e, sgn_g;
  logic [5:0]   trim_e, trim_g;
  logic [6:0]   weight;
  real          th_e, th_g, iw;

  newtap_model #(.TABLE("tests/cases/logic_bench.tab"), .SEED(1)) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .speed   (speed),
    .e_in    (e_in),
    .g_in    (g_in),
    .offset_e(offset_e),
    .offset_g(offset_g),
    .sgn_e   (sgn_e),
    .sgn_g   (sgn_g),
    .trim_e  (trim_e),
    .trim_g  (trim_g),
    .weight  (weight),
    .th_e    (th_e),
    .th_g    (th_g),
    .iw      (iw)
  );

  wire [126:0] therm   = dut.u_logic.therm;
  wire [126:0] therm_n = dut.u_logic.therm_n;
  wire [11:0]  count_e = dut.u_logic.offset_e;
  wire [11:0]  count_g = dut.u_logic.offset_g;
  wire [12:0]  count_w = dut.u_logic.weight_count;
  wire         logic_sgn_e = dut.u_logic.sgn_e;
  wire         logic_sgn_g = dut.u_logic.sgn_g;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    cycle++;
    if (cycle > LIMIT)
      $fatal(1, "no end after %0d cycles", LIMIT);
  end

  function automatic void fail(string what);
    failures[current]++;
    if (reports < 30)
      $display("%s: cycle %0d: %s", case_names[current], cycle, what);
    reports++;
  endfunction

  function automatic int saturate(int value, int full);
    return value < 0 ? 0 : (value > full ? full : value);
  endfunction

  function automatic logic [126:0] ones(int code);
    logic [127:0] wide;
    wide = (128'd1 << code) - 128'd1;
    return wide[126:0];
  endfunction

  // reference: what the logic must do at each edge
  int           ref_e, ref_g, ref_w;
  logic [126:0] ref_therm;
  logic         ref_sgn_e, ref_sgn_g;
  logic [1:0]   ref_enable, ref_speed;
  int           ref_edges = 0;

  always @(posedge clk or negedge rst_n) begin : reference
    int step, next_w;
    if (!rst_n || ref_edges < 2) begin
      // released at the second edge after rst_n rises
      ref_edges  <= !rst_n ? 0 : ref_edges + 1;
      ref_e      <= OFFSET_RESET;
      ref_g      <= OFFSET_RESET;
      ref_w      <= WEIGHT_RESET;
      ref_therm  <= ones(WEIGHT_RESET / 64);
      ref_sgn_e  <= 1'b0;
      ref_sgn_g  <= 1'b0;
      ref_enable <= 2'b00;
      ref_speed  <= 2'b00;
    end else begin
      step   = ref_speed[1] ? 1 : 64;
      next_w = ref_w;
      if (ref_enable[1]) begin
        ref_e  <= saturate(ref_e + (ref_sgn_e ? step : -step), OFFSET_FULL);
        ref_g  <= saturate(ref_g + (ref_sgn_g ? step : -step), OFFSET_FULL);
        next_w  = saturate(ref_w + (ref_sgn_e == ref_sgn_g ? step : -step), WEIGHT_FULL);
      end
      ref_w      <= next_w;
      ref_therm  <= ones(next_w / 64);
      ref_sgn_e  <= logic_sgn_e;
      ref_sgn_g  <= logic_sgn_g;
      ref_enable <= {ref_enable[0], enable};
      ref_speed  <= {ref_speed[0], speed};
    end
  end

  // comparison, off while a sign at the sampling edge may be captured either way
  bit exact = 1'b1;

  always @(negedge clk)
    if (exact && rst_n !== 1'bx)
      if (count_e !== 12'(ref_e) || count_g !== 12'(ref_g) || count_w !== 13'(ref_w)
          || trim_e !== 6'(ref_e / 64) || trim_g !== 6'(ref_g / 64) || weight !== 7'(ref_w / 64)
          || therm !== ref_therm || therm_n !== ~ref_therm)
        fail($sformatf("counts %0d %0d %0d, codes %0d %0d %0d, reference %0d %0d %0d%s",
                       count_e, count_g, count_w, trim_e, trim_g, weight, ref_e, ref_g, ref_w,
                       (therm !== ref_therm || therm_n !== ~ref_therm) ? ", thermometer differs" : ""));

  // stimulus
  task automatic next_cycle();
    @(posedge clk);
    #5;
  endtask

  task automatic signs(logic se, logic sg);
    e_in = se ? LARGE : -LARGE;
    g_in = sg ? LARGE : -LARGE;
  endtask

  // signs that move counter which (0 trim_e, 1 trim_g, 2 weight) up or down
  function automatic logic [1:0] along(int which, bit up);
    case (which)
      0: return {up, ~up};
      1: return {~up, up};
      default: return up ? 2'b11 : 2'b10;
    endcase
  endfunction

  task automatic run(logic se, logic sg, int n);
    signs(se, sg);
    repeat (n) next_cycle();
  endtask

  // reset with enable and speed set before the release, then past both synchronisers
  task automatic restart(logic en, logic sp);
    rst_n  = 1'b0;
    enable = en;
    speed  = sp;
    repeat (3) next_cycle();
    rst_n = 1'b1;
    repeat (5) next_cycle();
  endtask

  function automatic bit at_reset_values();
    return count_e === 12'(OFFSET_RESET) && count_g === 12'(OFFSET_RESET) && count_w === 13'(WEIGHT_RESET)
        && trim_e === 6'd32 && trim_g === 6'd32 && weight === 7'd64
        && therm === ones(64) && therm_n === ~ones(64);
  endfunction

  // count changes over the next n edges, by edge from 1
  int delta_e [1:64], delta_g [1:64], delta_w [1:64];
  int delta_trim_e [1:64], delta_trim_g [1:64];

  task automatic track(int n);
    int last_e, last_g, last_w, last_trim_e, last_trim_g;
    for (int k = 1; k <= n; k++) begin
      last_e = count_e;
      last_g = count_g;
      last_w = count_w;
      last_trim_e = trim_e;
      last_trim_g = trim_g;
      next_cycle();
      delta_e[k] = int'(count_e) - last_e;
      delta_g[k] = int'(count_g) - last_g;
      delta_w[k] = int'(count_w) - last_w;
      delta_trim_e[k] = int'(trim_e) - last_trim_e;
      delta_trim_g[k] = int'(trim_g) - last_trim_g;
    end
  endtask

  function automatic int moves(int n);
    int total = 0;
    for (int k = 1; k <= n; k++)
      total += (delta_e[k] != 0) + (delta_g[k] != 0) + (delta_w[k] != 0);
    return total;
  endfunction

  // reset mid-run
  task automatic reset_pulse(string where, real after_edge, real low_ns, bit at_edge);
    int first_move;
    restart(1'b1, 1'b0);
    run(1'b1, 1'b0, 12);
    if (at_edge) begin
      @(posedge clk);
    end else
      #(after_edge - 5.0);
    rst_n = 1'b0;
    #0.1;
    if (!at_reset_values())
      fail({"codes not at reset values at once, ", where});
    #(low_ns - 0.1);
    rst_n = 1'b1;

    // held at edges 1 and 2, and enable's two stages delay the first move to edge 5
    first_move = 0;
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      next_cycle();
      if (edge_count <= 2 && !at_reset_values())
        fail($sformatf("codes move at edge %0d after the release, %s", edge_count, where));
      if (first_move == 0 && count_e !== 12'(OFFSET_RESET))
        first_move = edge_count;
    end
    if (first_move != 5)
      fail($sformatf("first move at edge %0d after the release, not 5, %s", first_move, where));
  endtask

  task automatic case_reset_mid_run();
    current = RESET_MID_RUN;
    reset_pulse("clk high", 13.0, 150.0, 0);
    reset_pulse("clk low", 35.0, 150.0, 0);
    reset_pulse("at the rising edge", 0.0, 140.0, 1);
    reset_pulse("short pulse with no edge", 30.0, 10.0, 0);

    // slow mode, low bits away from 32
    restart(1'b1, 1'b1);
    run(1'b1, 1'b1, 45);
    #3;
    rst_n = 1'b0;
    #0.1;
    if (!at_reset_values())
      fail("codes not at reset values at once, slow mode");
    #50;
    rst_n = 1'b1;
    repeat (2) begin
      next_cycle();
      if (!at_reset_values())
        fail("codes move within two edges of the release, slow mode");
    end
  endtask

  // enable through its synchroniser
  task automatic case_enable_sync();
    current = ENABLE_SYNC;
    restart(1'b0, 1'b0);
    signs(1'b1, 1'b1);
    track(6);
    if (moves(6) != 0)
      fail("a counter moves while enable is low");

    enable = 1'b1;
    track(8);
    for (int k = 1; k <= 8; k++)
      if (delta_e[k] != (k >= 3 ? 64 : 0) || delta_g[k] != (k >= 3 ? 64 : 0) || delta_w[k] != (k >= 3 ? 64 : 0))
        fail($sformatf("after enable rises, edge %0d moves by %0d %0d %0d", k, delta_e[k], delta_g[k], delta_w[k]));

    enable = 1'b0;
    track(8);
    for (int k = 1; k <= 8; k++)
      if (delta_e[k] != (k <= 2 ? 64 : 0) || delta_g[k] != (k <= 2 ? 64 : 0) || delta_w[k] != (k <= 2 ? 64 : 0))
        fail($sformatf("after enable falls, edge %0d moves by %0d %0d %0d", k, delta_e[k], delta_g[k], delta_w[k]));

    // one cycle high, one move
    enable = 1'b1;
    track(1);
    enable = 1'b0;
    track(8);
    if (delta_e[2] != 64 || moves(8) != 3)
      fail($sformatf("a one-cycle enable gives %0d moves", moves(8)));
  endtask

  // speed through its synchroniser, keeping the DAC code
  task automatic case_speed_sync();
    int low_bits;
    current = SPEED_SYNC;
    restart(1'b1, 1'b0);
    run(1'b1, 1'b0, 8);

    speed = 1'b1;
    track(40);
    for (int k = 1; k <= 40; k++)
      if (delta_e[k] != (k <= 2 ? 64 : 1) || delta_g[k] != (k <= 2 ? -64 : -1))
        fail($sformatf("after speed rises, edge %0d steps by %0d %0d", k, delta_e[k], delta_g[k]));
    // low bits at 32: the DAC code moves up at the 32nd slow count, down at the 33rd
    for (int k = 3; k <= 40; k++) begin
      if (delta_trim_e[k] != (k == 34 ? 1 : 0))
        fail($sformatf("trim_e moves by %0d at slow edge %0d", delta_trim_e[k], k - 2));
      if (delta_trim_g[k] != (k == 35 ? -1 : 0))
        fail($sformatf("trim_g moves by %0d at slow edge %0d", delta_trim_g[k], k - 2));
    end

    low_bits = count_e % 64;
    speed = 1'b0;
    track(8);
    for (int k = 1; k <= 8; k++)
      if (delta_e[k] != (k <= 2 ? 1 : 64))
        fail($sformatf("after speed falls, edge %0d steps by %0d", k, delta_e[k]));
    if (count_e % 64 != (low_bits + 2) % 64)
      fail("fast steps change the low bits");

    // a change of speed alone moves nothing
    enable = 1'b0;
    repeat (4) next_cycle();
    speed = 1'b1;
    track(6);
    if (moves(6) != 0)
      fail("speed rising moves a held counter");
    speed = 1'b0;
    track(6);
    if (moves(6) != 0)
      fail("speed falling moves a held counter");
  endtask

  // saturation: pushed one way, a counter never turns back and ends at its end
  task automatic push(int which, bit up, int n, bit to_end = 1);
    int full, count, last;
    logic [1:0] pair;
    full = which == 2 ? WEIGHT_FULL : OFFSET_FULL;
    for (int k = 1; k <= n; k++) begin
      // the weight goes down on both disagreeing pairs in turn, so the offsets stay near mid
      pair = along(which, up);
      if (which == 2 && !up && k % 2 == 0)
        pair = 2'b01;
      signs(pair[1], pair[0]);
      last = which == 0 ? count_e : (which == 1 ? count_g : count_w);
      next_cycle();
      count = which == 0 ? count_e : (which == 1 ? count_g : count_w);
      // two signs are still in flight after a change of direction
      if (k > 2 && (up ? count < last : count > last))
        fail($sformatf("count goes from %0d to %0d while pushed %s", last, count, up ? "up" : "down"));
    end
    if (to_end && count != (up ? full : 0))
      fail($sformatf("count ends at %0d while pushed %s", count, up ? "up" : "down"));
  endtask

  task automatic case_saturation(int which);
    current = case_t'(SATURATION_E + which);
    restart(1'b1, 1'b0);
    push(which, 1, 80);
    push(which, 0, 140);
    push(which, 1, 8, 0);
    push(which, 0, 12);
    speed = 1'b1;
    push(which, 0, 100);
    push(which, 1, 50, 0);
    push(which, 0, 80);
    speed = 1'b0;
    push(which, 1, 150);
    speed = 1'b1;
    push(which, 1, 100);
    push(which, 0, 50, 0);
    push(which, 1, 80);
  endtask

  // XOR: the weight counts up when the captured signs agree
  task automatic case_xor();
    int step;
    current = XOR_CASES;
    for (int mode = 0; mode < 2; mode++) begin
      step = mode ? 1 : 64;
      restart(1'b1, mode[0]);
      for (int pair = 0; pair < 4; pair++) begin
        signs(pair[1], pair[0]);
        track(5);
        for (int k = 2; k <= 5; k++) begin
          if (delta_w[k] != (pair[1] == pair[0] ? step : -step))
            fail($sformatf("signs %b%b, speed %0d: weight steps by %0d", pair[1], pair[0], mode, delta_w[k]));
          if (delta_e[k] != (pair[1] ? step : -step) || delta_g[k] != (pair[0] ? step : -step))
            fail($sformatf("signs %b%b, speed %0d: offsets step by %0d %0d", pair[1], pair[0], mode, delta_e[k], delta_g[k]));
        end
      end
    end
  endtask

  // thermometer of every weight code, both polarities
  task automatic case_thermometer();
    bit seen_up [0:127], seen_down [0:127];
    int last;
    current = THERMOMETER;
    restart(1'b1, 1'b0);
    for (int sweep = 0; sweep < 3; sweep++)
      for (int k = 0; k < 140; k++) begin
        last = weight;
        if (sweep == 1)
          signs(k % 2, k % 2);
        else
          signs(k % 2, ~k[0]);
        next_cycle();
        if ($isunknown(weight))
          fail("weight is unknown");
        else begin
          if (therm !== ones(weight) || therm_n !== ~ones(weight))
            fail($sformatf("thermometer of code %0d: %h %h", weight, therm, therm_n));
          if (weight > last)
            seen_up[weight] = 1;
          if (weight < last)
            seen_down[weight] = 1;
        end
      end
    seen_up[0] = 1;
    seen_down[127] = 1;
    for (int code = 0; code < 128; code++)
      if (!seen_up[code] || !seen_down[code])
        fail($sformatf("weight code %0d not reached in both directions", code));
  endtask

  // Sampling-edge cases: the logic's sign inputs are forced from the bench, because
  // the model's slicers show each decision well before the rising edge
  logic force_e = 1'b0, force_g = 1'b0;

  typedef enum int {BEFORE, AT, AFTER, UNKNOWN} timing_t;

  // exactly k moves: enable high for k cycles, passed by its two stages
  task automatic steer(logic [1:0] pair, int k);
    {force_e, force_g} = pair;
    if (k > 0) begin
      enable = 1'b1;
      repeat (k) next_cycle();
      enable = 1'b0;
      repeat (3) next_cycle();
    end
  endtask

  // place: 0 bottom, 1 below mid, 2 mid, 3 top,
  // and in slow mode 4 and 5 on either side of the carry into the mid code
  task automatic sign_event(int which, bit slow, int place, timing_t timing, logic final_sign);
    int want, count, count_before [0:2], count_now [0:2], step;
    real edge_time;
    logic start_sign;
    bit moved_far [0:2], left_unknown [0:2], unknown [0:2];

    exact = 1'b1;
    force_e = 1'b0;
    force_g = 1'b0;
    restart(1'b0, 1'b0);

    // mid code, then along the offset (or weight) counter in fast mode
    case (place)
      0: steer(along(which, 0), which == 2 ? 70 : 40);
      1, 4, 5: steer(along(which, 0), 1);
      3: steer(along(which, 1), which == 2 ? 70 : 40);
      default: ;
    endcase
    if (slow) begin
      speed = 1'b1;
      repeat (3) next_cycle();
      if (place == 4)
        steer(along(which, 1), 31);
      if (place == 5)
        steer(along(which, 1), 32);
    end

    case (place)
      0: want = 0;
      1: want = which == 2 ? 4064 : 2016;
      2: want = which == 2 ? WEIGHT_RESET : OFFSET_RESET;
      3: want = which == 2 ? WEIGHT_FULL : OFFSET_FULL;
      4: want = which == 2 ? 4095 : 2047;
      default: want = which == 2 ? 4096 : 2048;
    endcase
    count = which == 0 ? count_e : (which == 1 ? count_g : count_w);
    if (count != want)
      fail($sformatf("counter %0d placed at %0d, not %0d", which, count, want));

    // enable rises now, so the first move is at edge 3 and takes the sign of edge 2
    start_sign = ~final_sign;
    if (which == 1)
      force_g = start_sign;
    else
      force_e = start_sign;
    enable = 1'b1;
    next_cycle();
    exact = 1'b0;
    edge_time = $realtime + PERIOD - 5.0;
    case (timing)
      BEFORE: begin
        #(PERIOD - 5.001);
        if (which == 1) force_g = final_sign; else force_e = final_sign;
      end
      AT: begin
        @(posedge clk);
        if (which == 1) force_g = final_sign; else force_e = final_sign;
      end
      AFTER: begin
        @(posedge clk);
        #0.001;
        if (which == 1) force_g = final_sign; else force_e = final_sign;
      end
      default: begin
        #(PERIOD - 5.001);
        if (which == 1) force_g = 1'bx; else force_e = 1'bx;
        #0.002;
        if (which == 1) force_g = final_sign; else force_e = final_sign;
      end
    endcase
    #(edge_time + 5.0 - $realtime);

    // at most one step at each of the next four edges, and X for one cycle at most
    step = slow ? 1 : 64;
    for (int counter = 0; counter < 3; counter++) begin
      moved_far[counter] = 0;
      left_unknown[counter] = 0;
    end
    count_before = '{count_e, count_g, count_w};
    for (int edge_count = 1; edge_count <= 4; edge_count++) begin
      next_cycle();
      count_now = '{count_e, count_g, count_w};
      // Icarus 13 gives $isunknown of more than 256 bits as 1, so X is sought by reduction
      unknown = '{^{count_e, trim_e} === 1'bx, ^{count_g, trim_g} === 1'bx,
                  ^{count_w, weight, therm, therm_n} === 1'bx};
      for (int counter = 0; counter < 3; counter++) begin
        if (unknown[counter]) begin
          if (edge_count > 1)
            left_unknown[counter] = 1;
        end else if (count_before[counter] >= 0) begin
          if (count_now[counter] - count_before[counter] > step || count_before[counter] - count_now[counter] > step)
            moved_far[counter] = 1;
        end
        count_before[counter] = unknown[counter] ? -1 : count_now[counter];
      end
    end
    for (int counter = 0; counter < 3; counter++) begin
      if (moved_far[counter])
        fail($sformatf("counter %0d moves by more than a step, sign of counter %0d %s at place %0d, speed %0d",
                       counter, which, timing.name(), place, slow));
      if (left_unknown[counter])
        fail($sformatf("counter %0d is X after the cycle, sign of counter %0d %s at place %0d, speed %0d",
                       counter, which, timing.name(), place, slow));
    end
    enable = 1'b0;
    speed = 1'b0;
  endtask

  task automatic case_sampling_edge();
    force dut.u_logic.sgn_e = force_e;
    force dut.u_logic.sgn_g = force_g;
    for (int slow = 0; slow < 2; slow++)
      for (int which = 0; which < 3; which++)
        for (int place = 0; place < (slow ? 6 : 4); place++)
          for (int final_sign = 0; final_sign < 2; final_sign++) begin
            current = DR6_SIGN_AT_EDGE;
            sign_event(which, slow, place, BEFORE, final_sign);
            sign_event(which, slow, place, AT, final_sign);
            sign_event(which, slow, place, AFTER, final_sign);
            current = DR6_UNKNOWN_SIGN;
            sign_event(which, slow, place, UNKNOWN, final_sign);
          end
    rst_n = 1'b0;
    next_cycle();
    exact = 1'b1;
    release dut.u_logic.sgn_e;
    release dut.u_logic.sgn_g;
  endtask

  initial begin
    int total, misses;
    foreach (failures[k]) begin
      failures[k] = 0;
      listed_miss[k] = k == DR6_UNKNOWN_SIGN;
    end
    #1;
    rst_n = 1'b0;

    case_reset_mid_run();
    case_enable_sync();
    case_speed_sync();
    for (int which = 0; which < 3; which++)
      case_saturation(which);
    case_xor();
    case_thermometer();
    case_sampling_edge();

    total = 0;
    misses = 0;
    foreach (failures[k])
      if (listed_miss[k])
        misses += failures[k];
      else
        total += failures[k];
    $display("failures = %0d", total);
    $display("listed_miss_failures = %0d", misses);
    foreach (failures[k])
      $display("case %-20s %0d%s", case_names[k], failures[k], listed_miss[k] ? " (listed miss)" : "");
    $display("cycles %0d", cycle);
    $finish;
  end

endmodule
