// Offset loops and sign-sign LMS weight counter of one NEWTAP tap.
// Each slicer sign is captured in one flip-flop, and the offset counters and the
// XOR use only the captured signs, so an unresolved sign is never read two ways.
// An offset counter counts up when its sign is 1, and the weight counter counts
// up when the two captured signs agree. enable and speed pass through two-flop
// synchronisers, and reset is asserted at once and released at a clock edge.
module newtap_logic (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         speed,
  input  logic         sgn_e,
  input  logic         sgn_g,
  output logic [5:0]   trim_e,
  output logic [5:0]   trim_g,
  output logic [6:0]   weight,
  output logic [126:0] therm,
  output logic [126:0] therm_n
);

  logic rst_n_sync;
  logic enable_sync;
  logic speed_sync;
  logic sgn_e_q;
  logic sgn_g_q;
  logic agree;

  logic [11:0] offset_e, offset_e_next;
  logic [11:0] offset_g, offset_g_next;
  logic [12:0] weight_count, weight_count_next;

  // reset and control synchronisers
  newtap_reset_sync u_reset_sync (
    .clk       (clk),
    .rst_n     (rst_n),
    .rst_n_sync(rst_n_sync)
  );

  newtap_sync u_enable_sync (
    .clk  (clk),
    .rst_n(rst_n_sync),
    .d    (enable),
    .q    (enable_sync)
  );

  newtap_sync u_speed_sync (
    .clk  (clk),
    .rst_n(rst_n_sync),
    .d    (speed),
    .q    (speed_sync)
  );

  // sign capture, the only load of each slicer output
  always_ff @(posedge clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      sgn_e_q <= 1'b0;
      sgn_g_q <= 1'b0;
    end else begin
      sgn_e_q <= sgn_e;
      sgn_g_q <= sgn_g;
    end
  end

  // offset loops
  newtap_counter #(.DAC_BITS(6)) u_offset_e (
    .clk       (clk),
    .rst_n     (rst_n_sync),
    .enable    (enable_sync),
    .speed     (speed_sync),
    .up        (sgn_e_q),
    .count     (offset_e),
    .count_next(offset_e_next)
  );

  newtap_counter #(.DAC_BITS(6)) u_offset_g (
    .clk       (clk),
    .rst_n     (rst_n_sync),
    .enable    (enable_sync),
    .speed     (speed_sync),
    .up        (sgn_g_q),
    .count     (offset_g),
    .count_next(offset_g_next)
  );

  // weight update
  assign agree = ~(sgn_e_q ^ sgn_g_q);

  newtap_counter #(.DAC_BITS(7)) u_weight (
    .clk       (clk),
    .rst_n     (rst_n_sync),
    .enable    (enable_sync),
    .speed     (speed_sync),
    .up        (agree),
    .count     (weight_count),
    .count_next(weight_count_next)
  );

  newtap_thermometer #(.BITS(7)) u_thermometer (
    .clk      (clk),
    .rst_n    (rst_n_sync),
    .code_next(weight_count_next[12:6]),
    .therm    (therm),
    .therm_n  (therm_n)
  );

  assign trim_e = offset_e[11:6];
  assign trim_g = offset_g[11:6];
  assign weight = weight_count[12:6];

endmodule
