`timescale 1ps/1ps

// Offset bench logic: newtap_logic around one slicer, a threshold search, and the
// sequence after the lock starts. The deck starts the search at code 32 itself
// (start, +-40.96 mV) and then raises go. From go the logic runs fast mode, passes
// the speed request at a turn of the trim code, and in slow mode waits until the
// code has stepped to a neighbour and straight back, both steps in slow mode (a true
// toggle). It then holds, searches the held threshold over +-10.24 mV about the level
// (near), bumps the code by one towards the input and searches again, and raises done,
// which stops the clock.
// A lock that has not toggled within LOCK_LIMIT cycles of go raises untoggled.
module offset_cosim (
  input  logic [4:0]  vin,
  output logic [29:0] vout
);

  localparam logic [3:0] WIDE_BITS = 4'd13;
  localparam logic [3:0] NEAR_BITS = 4'd11;
  localparam int REQUEST_CYCLES = 12;
  localparam int LOCK_LIMIT = 300;

  typedef enum logic [2:0] {IDLE, LOCK, SETTLE, HELD, BUMP, BUMPED, DONE} state_t;

  logic clk, rst_n, start, go, sgn;
  assign {clk, rst_n, start, go, sgn} = vin;

  logic [5:0]   trim_e, trim_g, trim;
  logic [6:0]   weight;
  logic [126:0] therm, therm_n;
  logic [14:0]  code;
  logic         busy;
  logic         railed;
  logic         xflag = 1'b0;

  state_t     state = IDLE;
  logic [8:0] cycles = '0;
  logic       enable = 1'b0;
  logic       speed = 1'b0;
  logic       near = 1'b0;
  logic       search = 1'b0;
  logic       held = 1'b0;
  logic       bumped = 1'b0;
  logic       done = 1'b0;
  logic       untoggled = 1'b0;
  logic       bump = 1'b0;
  logic       down = 1'b0;
  logic [2:0] slow_cycles = '0;
  logic       slow_step = 1'b0;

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
    .start (start || search),
    .sgn   (sgn),
    .bits  (near ? NEAR_BITS : WIDE_BITS),
    .code  (code),
    .busy  (busy),
    .railed(railed)
  );

  // turns and toggles of the trim code
  // In fast mode on a DC level the code runs h, h+1, h+2, h+1, h, h-1 because of the
  // two-cycle loop delay, so the speed request waits for a turn. In slow mode the
  // code toggles once it steps to a neighbour and straight back. The first slow step
  // can itself lead back to the code that fast mode left, 33 cycles after the last
  // fast step, which is no toggle: both steps must come in slow mode (slow_step).
  logic [5:0] trim_last = 6'd32;
  logic [5:0] trim_before = 6'd32;
  logic [5:0] left = 6'd32;
  logic       turned, changed, returned;

  assign changed  = trim_e != trim_last;
  assign turned   = (trim_last > trim_before && trim_e < trim_last)
                 || (trim_last < trim_before && trim_e > trim_last);
  assign returned = changed && trim_e == left
                 && (trim_e == trim_last + 6'd1 || trim_e == trim_last - 6'd1);

  always @(posedge clk) begin
    if (changed) begin
      trim_before <= trim_last;
      left        <= trim_last;
    end
    trim_last <= trim_e;
  end

  // sequence from go
  always @(posedge clk) begin
    cycles <= cycles + 9'd1;
    search <= 1'b0;
    if (!rst_n) begin
      state <= IDLE;
      {enable, speed, near, held, bumped, done, untoggled, bump} <= '0;
      slow_cycles <= '0;
      slow_step   <= 1'b0;
    end else case (state)
      IDLE:
        if (go) begin
          state  <= LOCK;
          enable <= 1'b1;
          cycles <= '0;
        end
      LOCK: begin
        // fast steps still land for two synchroniser cycles after the request passes
        if (cycles >= REQUEST_CYCLES && turned)
          speed <= 1'b1;
        if (speed && slow_cycles != 3'd7)
          slow_cycles <= slow_cycles + 3'd1;
        if (slow_cycles == 3'd7 && changed)
          slow_step <= 1'b1;
        if ((slow_cycles == 3'd7 && slow_step && returned) || cycles == LOCK_LIMIT) begin
          untoggled <= !(slow_cycles == 3'd7 && slow_step && returned);
          enable    <= 1'b0;
          state     <= SETTLE;
          cycles    <= '0;
        end
      end
      SETTLE:
        if (cycles == 9'd2) begin
          near   <= 1'b1;
          search <= 1'b1;
          held   <= 1'b1;
          state  <= HELD;
          cycles <= '0;
        end
      HELD:
        // the held result stands from the edge busy falls until the bump
        if (cycles > 9'd2 && !busy) begin
          held  <= 1'b0;
          bump  <= 1'b1;
          down  <= code >= 15'd16384;
          state <= BUMP;
        end
      BUMP: begin
        search <= 1'b1;
        bumped <= 1'b1;
        state  <= BUMPED;
        cycles <= '0;
      end
      BUMPED:
        if (cycles > 9'd2 && !busy) begin
          done  <= 1'b1;
          state <= DONE;
        end
      default: ;
    endcase
  end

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

  assign vout = {done, bumped, held, near, untoggled, speed, xflag, railed, busy, trim, code};

endmodule
