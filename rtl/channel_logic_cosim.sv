`timescale 1ns / 1ps

module channel_logic_cosim #(
  parameter int THRESHOLD = 90
) (
  input  logic [3:0]  din,
  output logic [20:0] dout
);

  logic [18:0] count;
  logic        direct, valid;

  channel_logic logic_core (
    .clk(din[0]),
    .rst(din[1]),
    .\edge (din[2]),
    .frame(din[3]),
    .threshold(19'(THRESHOLD)),
    .count(count),
    .direct(direct),
    .valid(valid)
  );

  assign dout = {valid, direct, count};

endmodule
