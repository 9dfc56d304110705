// Up/down counter that saturates at both ends.
// The top DAC_BITS drive a DAC, and the six bits below them only set the slow
// rate: speed 0 steps by 64, one DAC code, and speed 1 steps by 1, so a slow
// DAC step takes 64 equal decisions. Reset puts the DAC code at mid scale and
// the low bits at 32, half way between two slow DAC steps.
module newtap_counter #(
  parameter int DAC_BITS = 6,
  localparam int WIDTH = DAC_BITS + 6
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             speed,
  input  logic             up,
  output logic [WIDTH-1:0] count,
  output logic [WIDTH-1:0] count_next
);

  localparam logic [WIDTH-1:0] RESET_COUNT = {1'b1, {(DAC_BITS - 1){1'b0}}, 6'b100000};
  localparam logic [WIDTH-1:0] FULL        = '1;

  logic [WIDTH:0]   step;
  logic             carry;
  logic             borrow;
  logic [WIDTH-1:0] sum;
  logic [WIDTH-1:0] difference;

  assign step                 = speed ? (WIDTH + 1)'(1) : (WIDTH + 1)'(64);
  assign {carry, sum}         = {1'b0, count} + step;
  assign {borrow, difference} = {1'b0, count} - step;

  assign count_next = !enable ? count
                    : up      ? (carry  ? FULL : sum)
                    :           (borrow ? '0 : difference);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= RESET_COUNT;
    else
      count <= count_next;
  end

endmodule
