// ==================================================================
// seq.sv  MELCOR column sequencer: row timing and range decision
// ==================================================================
`timescale 1ns / 1ps

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic tm,
  input  logic inj_en,
  input  logic force_g1,
  input  logic force_g8,
  input  logic cmp,
  output logic pix_rst_n,
  output logic pix_tx,
  output logic pix_sel,
  output logic cds_rst_n,
  output logic g1_n,
  output logic g8,
  output logic comp_clk,
  output logic inj,
  output logic sample,
  output logic exp_flag
);

  // Row timing, in clocks of the 64-clock row
  localparam int unsigned PixelResetEnd = 8;
  localparam int unsigned CdsResetEnd   = 16;
  localparam int unsigned TransferStart = 17;
  localparam int unsigned TransferEnd   = 22;
  localparam int unsigned CompareStart  = 36;
  localparam int unsigned CompareEnd    = 38;
  localparam int unsigned G1Open        = 39;
  localparam int unsigned G8Close       = 40;
  localparam int unsigned SampleClock   = 60;
  localparam int unsigned SelectEnd     = 62;
  localparam int unsigned G1Close       = 63;
  localparam int unsigned InjectStart   = 4;

  logic [5:0] count;
  logic [5:0] count_next;
  logic       high_gain;
  logic       high_gain_next;
  logic       forced;
  logic       forced_gain8;

  assign count_next = count + 6'd1;

  // Tester pins act only in tester mode; force_g1 wins
  assign forced       = tm && (force_g1 || force_g8);
  assign forced_gain8 = !force_g1;

  // Range decision: the latch holds cmp (1 = above threshold) until the clock-38 edge
  always_comb begin
    high_gain_next = high_gain;
    if (count_next == 6'd0)
      high_gain_next = 1'b0;
    else if (count_next == 6'(CompareEnd))
      high_gain_next = forced ? forced_gain8 : !cmp;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= 6'd0;
      high_gain <= 1'b0;
      pix_rst_n <= 1'b0;
      pix_tx    <= 1'b0;
      pix_sel   <= 1'b0;
      cds_rst_n <= 1'b0;
      g1_n      <= 1'b0;
      g8        <= 1'b0;
      comp_clk  <= 1'b0;
      inj       <= 1'b0;
      sample    <= 1'b0;
      exp_flag  <= 1'b0;
    end else begin
      count     <= count_next;
      high_gain <= high_gain_next;
      pix_rst_n <= count_next >= 6'(PixelResetEnd);
      pix_tx    <= count_next >= 6'(TransferStart) && count_next < 6'(TransferEnd);
      pix_sel   <= count_next < 6'(SelectEnd);
      cds_rst_n <= count_next >= 6'(CdsResetEnd);
      g1_n      <= high_gain_next && count_next >= 6'(G1Open) && count_next < 6'(G1Close);
      g8        <= high_gain_next && count_next >= 6'(G8Close) && count_next < 6'(SelectEnd);
      comp_clk  <= count_next >= 6'(CompareStart) && count_next < 6'(CompareEnd);
      inj       <= tm && inj_en && count_next >= 6'(InjectStart) && count_next < 6'(TransferStart);
      sample    <= count_next == 6'(SampleClock);
      exp_flag  <= high_gain_next && count_next >= 6'(G1Open);
    end
  end

endmodule
