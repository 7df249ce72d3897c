`timescale 1ns / 1ps

module channel_logic_cosim #(
  parameter int THRESHOLD = 90,
  parameter int K = 4
) (
  input  logic [3:0]  din,
  output logic [22:0] dout
);

  logic [18:0] count;
  logic        direct, valid, az, rst_pd;

  channel_logic #(.K(K)) logic_core (
    .clk(din[0]),
    .rst(din[1]),
    .\edge (din[2]),
    .frame(din[3]),
    .threshold(19'(THRESHOLD)),
    .count(count),
    .direct(direct),
    .valid(valid),
    .az(az),
    .rst_pd(rst_pd)
  );

  assign dout = {rst_pd, az, valid, direct, count};

endmodule
