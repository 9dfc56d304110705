`timescale 1ns / 1ps

// Reset test of newtap_logic inside the tap model: from any state of the inputs,
// unknown ones included, every output bit must be known at the end of a reset and
// after its release.
module newtap_reset_tb;

  localparam real PERIOD = 50.0;   // ns, 20 MHz
  localparam real LARGE  = 0.1;    // V, a clean sign
  localparam int  LIMIT  = 20000;  // cycles
  localparam int  BITS   = 2 + 6 + 6 + 7 + 127 + 127;

  typedef enum int {POWER_UP, COMBINATIONS, UNKNOWN_INPUTS, MID_RUN, CASES} case_t;

  string case_names [CASES] = '{"power_up", "combinations", "unknown_inputs", "mid_run"};
  int    unknown_outputs [CASES];
  case_t current;
  int    cycle = 0;

  logic         clk = 1'b0, rst_n = 1'bx, enable = 1'bx, speed = 1'bx;
  real          e_in = 0.0, g_in = 0.0, offset_e = 0.0, offset_g = 0.0;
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

  wire [BITS-1:0] outputs = {sgn_e, sgn_g, trim_e, trim_g, weight, dut.u_logic.therm, dut.u_logic.therm_n};

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    cycle++;
    if (cycle > LIMIT)
      $fatal(1, "no end after %0d cycles", LIMIT);
  end

  task automatic next_cycle();
    @(posedge clk);
    #5;
  endtask

  function automatic real nan();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  task automatic inputs(logic en, logic sp, logic se, logic sg);
    enable = en;
    speed  = sp;
    e_in   = se ? LARGE : -LARGE;
    g_in   = sg ? LARGE : -LARGE;
  endtask

  task automatic count_unknown(string where);
    int found = 0;
    for (int k = 0; k < BITS; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        found++;
    if (found > 0)
      $display("%s: %s: %0d output bits unknown", case_names[current], where, found);
    unknown_outputs[current] += found;
  endtask

  // rst_n low for three edges, the inputs known from the last of them, then released
  task automatic reset_and_check(string where, logic en, logic sp, logic se, logic sg);
    rst_n = 1'b0;
    repeat (2) next_cycle();
    release dut.u_logic.sgn_e;
    release dut.u_logic.sgn_g;
    inputs(en, sp, se, sg);
    next_cycle();
    count_unknown({where, ", in reset"});
    rst_n = 1'b1;
    repeat (6) next_cycle();
    count_unknown({where, ", after the release"});
  endtask

  task automatic known_run(int n);
    rst_n = 1'b0;
    inputs(1'b1, 1'b0, 1'b1, 1'b0);
    next_cycle();
    rst_n = 1'b1;
    repeat (n) next_cycle();
  endtask

  initial begin
    int total;
    logic [1:0] level;
    foreach (unknown_outputs[k])
      unknown_outputs[k] = 0;

    // every input unknown from time zero, signs and analog inputs too
    current = POWER_UP;
    force dut.u_logic.sgn_e = 1'bx;
    force dut.u_logic.sgn_g = 1'bx;
    e_in = nan();
    g_in = nan();
    repeat (5) next_cycle();
    reset_and_check("power-up", 1'b1, 1'b0, 1'b1, 1'b0);

    // each state of enable, speed and the two signs, run long enough to saturate
    current = COMBINATIONS;
    for (int state = 0; state < 16; state++) begin
      rst_n = 1'b0;
      next_cycle();
      rst_n = 1'b1;
      inputs(state[3], state[2], state[1], state[0]);
      repeat (70) next_cycle();
      reset_and_check($sformatf("enable %b speed %b signs %b%b", state[3], state[2], state[1], state[0]),
                      state[3], state[2], state[1], state[0]);
    end

    // one input X or Z mid-run (enable, speed, sgn_e, sgn_g, rst_n), or all of them, then reset
    current = UNKNOWN_INPUTS;
    for (int which = 0; which < 6; which++)
      for (int z = 0; z < 2; z++) begin
        level = z ? 2'bzz : 2'bxx;
        known_run(20);
        if (which == 0 || which == 5)
          enable = level[0];
        if (which == 1 || which == 5)
          speed = level[0];
        if (which == 4 || which == 5)
          rst_n = level[0];
        if (which == 2 || which == 5)
          if (z) force dut.u_logic.sgn_e = 1'bz; else force dut.u_logic.sgn_e = 1'bx;
        if (which == 3 || which == 5)
          if (z) force dut.u_logic.sgn_g = 1'bz; else force dut.u_logic.sgn_g = 1'bx;
        repeat (10) next_cycle();
        reset_and_check($sformatf("input %0d at %s", which, z ? "Z" : "X"), 1'b1, 1'b1, 1'b0, 1'b1);
      end
    known_run(20);
    e_in = nan();
    g_in = nan();
    repeat (10) next_cycle();
    reset_and_check("analog inputs not a number", 1'b1, 1'b0, 1'b0, 1'b0);

    // reset asserted at each phase of the clock, in both modes
    current = MID_RUN;
    for (int phase = 0; phase < 4; phase++)
      for (int slow = 0; slow < 2; slow++) begin
        known_run(10);
        speed = slow[0];
        repeat (100) next_cycle();
        case (phase)
          0: #8;                // clk high
          1: #30;               // clk low
          2: @(posedge clk);
          default: @(negedge clk);
        endcase
        reset_and_check($sformatf("phase %0d speed %0d", phase, slow), 1'b0, 1'b1, 1'b1, 1'b1);
      end

    total = 0;
    foreach (unknown_outputs[k])
      total += unknown_outputs[k];
    $display("unknown_outputs = %0d", total);
    foreach (unknown_outputs[k])
      $display("case %-20s %0d", case_names[k], unknown_outputs[k]);
    $display("cycles %0d", cycle);
    $finish;
  end

endmodule
