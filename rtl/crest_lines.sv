// Calibration lines that can change at either clock edge.
module crest_lines #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] IDLE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] rise_value,  // value from the next rising edge
  input  logic [WIDTH-1:0] fall_value,  // value from the fall after it
  output logic [WIDTH-1:0] lines
);
  // One flip-flop on each edge and an XOR: each edge changes only its own
  // flip-flop, so a line moves once and without a glitch.
  logic [WIDTH-1:0] rise_q, fall_q, fall_next_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_q <= IDLE;
      fall_next_q <= IDLE;
    end else begin
      rise_q <= rise_value ^ fall_q;
      fall_next_q <= fall_value;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_q <= '0;
    else fall_q <= fall_next_q ^ rise_q;

  assign lines = rise_q ^ fall_q;

endmodule
