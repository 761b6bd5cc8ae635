// ==================================================================
// reset_tb.sv  sequencer outputs known after reset
// ==================================================================
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic tm, inj_en, force_g1, force_g8, cmp;
  logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag;

  int unknown = 0;
  int unsafe = 0;
  int checks = 0;
  int seed = 7;

  seq dut (.*);

  always #50 clk = !clk;

  string names[10] = '{"pix_rst_n", "pix_tx", "pix_sel", "cds_rst_n", "g1_n", "g8", "comp_clk",
                       "inj", "sample", "exp_flag"};

  function automatic logic [9:0] word();
    return {pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag};
  endfunction

  // ---- checks ----
  // every output x or z counts once per check; in reset a known 1 is unsafe
  task automatic check(string phase, bit in_reset);
    logic [9:0] w = word();
    checks++;
    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      if (w[bit_index] === 1'bx || w[bit_index] === 1'bz) begin
        unknown++;
        $display("UNKNOWN %s at %0t ns: %s = %b", phase, $time, names[9 - bit_index], w[bit_index]);
      end else if (in_reset && w[bit_index] !== 1'b0) begin
        unsafe++;
        $display("UNSAFE %s at %0t ns: %s = 1 in reset", phase, $time, names[9 - bit_index]);
      end
    end
  endtask

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic scramble_inputs();
    tm = any_level();
    inj_en = any_level();
    force_g1 = any_level();
    force_g8 = any_level();
    cmp = any_level();
  endtask

  initial begin
    // ---- power-up: every input unknown, then reset asserted before the first edge ----
    rst_n = 1'bx;
    {tm, inj_en, force_g1, force_g8, cmp} = 'x;
    #5 rst_n = 1'b0;
    #1 check("reset asserted, no clock edge yet", 1'b1);

    // ---- reset held over two rows with the inputs unknown, floating or toggling ----
    for (int clock = 0; clock < 128; clock++) begin
      @(posedge clk);
      #10 check("reset held, inputs unknown", 1'b1);
      scramble_inputs();
    end

    // ---- release with known inputs, away from the clock edge ----
    {tm, inj_en, force_g1, force_g8, cmp} = 5'b00001;
    @(negedge clk) rst_n = 1'b1;

    // two rows: automatic gain with cmp changing, then tester mode with injection and gain 8
    for (int clock = 0; clock < 128; clock++) begin
      @(posedge clk);
      #10 check("after release", 1'b0);
      cmp = clock[3];
      if (clock == 63) {tm, inj_en, force_g8} = 3'b111;
    end

    // ---- tester pins floating without tm are ignored ----
    {tm, inj_en, force_g1, force_g8} = {1'b0, 1'bz, 1'bz, 1'bx};
    for (int clock = 0; clock < 64; clock++) begin
      @(posedge clk);
      #10 check("tester pins floating, tm low", 1'b0);
      cmp = clock[2];
    end

    // ---- reset asserted mid-row returns the safe word at once ----
    repeat (21) @(posedge clk);
    #30 rst_n = 1'b0;
    #1 check("reset asserted mid-row", 1'b1);

    $display("%0d checks of 10 outputs", checks);
    $display("reset_unknown = %0d", unknown);
    $display("reset_unsafe = %0d", unsafe);
    $finish;
  end

endmodule
