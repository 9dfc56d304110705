// Registered thermometer decoder, both polarities.
// It decodes the next weight code, so therm changes at the same edge as the
// counter and drives the DAC switches straight from flip-flops, without the
// glitches of a decoder behind the counter at a major carry.
module newtap_thermometer #(
  parameter int BITS = 7,
  localparam int UNITS = (1 << BITS) - 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [BITS-1:0]  code_next,
  output logic [UNITS-1:0] therm,
  output logic [UNITS-1:0] therm_n
);

  localparam logic [BITS-1:0] RESET_CODE = {1'b1, {(BITS - 1){1'b0}}};

  function automatic logic [UNITS-1:0] decode(input logic [BITS-1:0] code);
    for (int k = 0; k < UNITS; k++)
      decode[k] = code > k;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      therm <= decode(RESET_CODE);
    else
      therm <= decode(code_next);
  end

  assign therm_n = ~therm;

endmodule
