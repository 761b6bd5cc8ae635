// ==================================================================
// seq_row.sv  sequencer output lines over two rows, printed
// ==================================================================
`timescale 1ns / 1ps

module seq_row;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tm = 1'b0;
  logic inj_en = 1'b0;
  logic force_g1 = 1'b0;
  logic force_g8 = 1'b0;
  logic cmp = 1'b1;
  logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag;

  seq dut (.*);

  always #50 clk = !clk;

  // one line a clock, 10 ns after its edge
  task automatic row(string mode);
    for (int clock = 0; clock < 64; clock++) begin
      #10;
      $display("%s %0d %b %b %b %b %b %b %b %b %b %b %b", mode, clock, cmp, pix_rst_n, pix_tx, pix_sel,
               cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag);
      @(posedge clk);
    end
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    @(posedge clk);
    repeat (63) @(posedge clk);

    $display("mode clock cmp pix_rst_n pix_tx pix_sel cds_rst_n g1_n g8 comp_clk inj sample exp_flag");

    // automatic: the comparator finds the sample below the threshold
    cmp = 1'b0;
    row("automatic");

    // tester: injection and forced gain 8, the comparator ignored
    cmp = 1'b1;
    tm = 1'b1;
    inj_en = 1'b1;
    force_g8 = 1'b1;
    row("tester");
    $finish;
  end

endmodule
