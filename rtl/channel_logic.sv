`timescale 1ns / 1ps

// The port edge is an escaped identifier because edge is a SystemVerilog
// keyword. Connect it by name as .\edge (net).
//
// Latency: an edge arriving te after the clock edge at which rst_pd falls
// (te not on a clock edge) gives count = ceil(te * fclk) + 1, that is
// floor(te * fclk) + 2. rst_pd falls K + 1 clocks after the last clock
// edge at which rst is sampled high.
module channel_logic #(
  parameter int K = 4
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        frame,
  input  logic        \edge ,
  input  logic [18:0] threshold,
  output logic [18:0] count,
  output logic        direct,
  output logic        valid,
  output logic        az,
  output logic        rst_pd
);

  localparam logic [18:0] FULL = '1;
  localparam int STRETCH_BITS = $clog2(K + 1);
  localparam logic [STRETCH_BITS - 1:0] STRETCH = K;

  logic [STRETCH_BITS - 1:0] stretch;
  logic       edge_meta, edge_sync, edge_last;
  logic       frame_last;
  logic       edge_rise, edge_seen, seen_now, strobe;
  logic [18:0] counter;

  // az and the stretched photodiode reset
  // No reset of their own: the first clock with rst high defines az,
  // stretch and rst_pd, because rst_pd ors rst in ahead of the unknown
  // stretch count.
  always_ff @(posedge clk) begin
    az <= rst;
    rst_pd <= rst || stretch != 0;
    if (rst)
      stretch <= STRETCH;
    else if (stretch != 0)
      stretch <= stretch - 1'b1;
  end

  // edge synchroniser and detector
  // These flops are not reset, so a level still high from the previous
  // frame never reads as a rising edge after rst_pd falls. rst_pd lasts at
  // least K + 1 clocks, which flushes them after power-up.
  always_ff @(posedge clk) begin
    edge_meta <= \edge ;
    edge_sync <= edge_meta;
    edge_last <= edge_sync;
    frame_last <= frame;
  end

  assign edge_rise = edge_sync & ~edge_last;
  assign seen_now  = edge_seen | edge_rise;
  assign strobe    = frame & ~frame_last;

  // saturating counter, stopped by the first rising edge
  always_ff @(posedge clk) begin
    if (rst_pd) begin
      counter   <= '0;
      edge_seen <= 1'b0;
    end else begin
      edge_seen <= seen_now;
      if (!seen_now && counter != FULL)
        counter <= counter + 19'd1;
    end
  end

  // outputs at the frame strobe
  always_ff @(posedge clk) begin
    if (rst_pd) begin
      count  <= '0;
      direct <= 1'b0;
      valid  <= 1'b0;
    end else if (strobe) begin
      valid <= 1'b1;
      if (seen_now) begin
        count  <= counter;
        direct <= counter < threshold;
      end else begin
        count  <= FULL;
        direct <= 1'b0;
      end
    end
  end

endmodule
