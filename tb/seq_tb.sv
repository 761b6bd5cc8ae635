// ==================================================================
// seq_tb.sv  self-checking row timing and tester-pin bench
// ==================================================================
`timescale 1ns / 1ps

module seq_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tm = 1'b0;
  logic inj_en = 1'b0;
  logic force_g1 = 1'b0;
  logic force_g8 = 1'b0;
  logic cmp = 1'b1;
  logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag;

  int passed = 0;
  int failed = 0;

  seq dut (.*);

  always #50 clk = !clk;

  // value change dump for the flow's power report
  string vcd;
  initial
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end

  // word order: pix_rst_n pix_tx pix_sel cds_rst_n g1_n g8 comp_clk inj sample exp_flag
  function automatic logic [9:0] word();
    return {pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag};
  endfunction

  function automatic logic [9:0] expected(int clock, bit gain8, bit injecting);
    logic [9:0] w;
    w[9] = clock >= 8;
    w[8] = clock >= 17 && clock < 22;
    w[7] = clock < 62;
    w[6] = clock >= 16;
    w[5] = gain8 && clock >= 39 && clock < 63;
    w[4] = gain8 && clock >= 40 && clock < 62;
    w[3] = clock >= 36 && clock < 38;
    w[2] = injecting && clock >= 4 && clock < 17;
    w[1] = clock == 60;
    w[0] = gain8 && clock >= 39;
    return w;
  endfunction

  task automatic check(string name, bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // one row from clock 0; cmp is what the comparator shows at the decision
  task automatic row(string name, bit comparator, bit gain8, bit injecting);
    int mismatches = 0;
    cmp = comparator;
    for (int clock = 0; clock < 64; clock++) begin
      #10;
      if (word() !== expected(clock, gain8, injecting)) begin
        if (mismatches == 0)
          $display("  %s clock %0d: %b, expected %b", name, clock, word(), expected(clock, gain8, injecting));
        mismatches++;
      end
      @(posedge clk);
    end
    check(name, mismatches == 0);
  endtask

  initial begin
    // reset: every output 0, never unknown
    repeat (3) @(posedge clk);
    #10;
    check("reset word is all zero", word() === 10'b0);
    #5 rst_n = 1'b1;
    @(posedge clk);
    // the first edge after reset starts clock 1; align to clock 0 of the next row
    repeat (63) @(posedge clk);

    row("above threshold stays at gain 1", 1'b1, 1'b0, 1'b0);
    row("below threshold flips to gain 8", 1'b0, 1'b1, 1'b0);

    // tester pins without tm do nothing
    force_g8 = 1'b1;
    inj_en = 1'b1;
    row("force_g8 without tm ignored", 1'b1, 1'b0, 1'b0);
    force_g8 = 1'b0;
    force_g1 = 1'b1;
    row("force_g1 without tm ignored", 1'b0, 1'b1, 1'b0);

    // tester mode
    tm = 1'b1;
    force_g1 = 1'b1;
    force_g8 = 1'b1;
    inj_en = 1'b0;
    row("both forces resolve to gain 1", 1'b0, 1'b0, 1'b0);
    force_g1 = 1'b0;
    row("force_g8 gives gain 8", 1'b1, 1'b1, 1'b0);
    force_g8 = 1'b0;
    inj_en = 1'b1;
    row("injection before the reset ends until TX", 1'b1, 1'b0, 1'b1);

    // reset in mid-row returns to the safe word at once
    repeat (20) @(posedge clk);
    #20 rst_n = 1'b0;
    #1;
    check("reset mid-row gives the safe word", word() === 10'b0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
