// ==================================================================
// column_tb.sv  self-checking sequencer bench around the column model
// ==================================================================
`timescale 1ns / 1ps

// Runs with +melcor_params=tb/column_design.params, the model's round design values.
module column_tb;

  // ---- design values, as in tb/column_design.params ----
  localparam real VRef       = 1.2;
  localparam real Follower   = 0.85;   // V of COL a volt of FD
  localparam real OutMin     = 1.1;
  localparam real OutMax     = 2.1;
  localparam real KInject    = 0.5;    // V of FD a volt of VINJ
  localparam real FdReset    = 3.0;
  localparam real VInject    = 0.030;
  localparam real Tolerance  = 0.002;  // V at OUT, and 1 % of the step above it

  // ---- row timing, clocks ----
  localparam int RowClocks   = 64;
  localparam int StrobeClock = 60;
  localparam int AmplifyMin  = 20;     // clocks from G8 closing to the strobe

  // output word: pix_rst_n pix_tx pix_sel cds_rst_n g1_n g8 comp_clk inj sample exp_flag
  localparam int PixRst = 9, PixTx = 8, PixSel = 7, CdsRst = 6, G1 = 5, G8 = 4, CompClk = 3,
                 Inj = 2, Sample = 1, ExpFlag = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tm = 1'b0;
  logic inj_en = 1'b0;
  logic force_g1 = 1'b0;
  logic force_g8 = 1'b0;
  logic cmp;
  logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag;
  real  fd = FdReset;
  real  vinj = VInject;
  real  out;

  seq sequencer (.*);

  melcor_column column (.pix_rst_n, .pix_tx, .pix_sel, .cds_rst_n, .g1_n, .g8, .comp_clk, .inj,
                        .fd, .vinj, .out, .cmp);

  always #50 clk = !clk;

  // ---- pixel: FD at its reset level, then down by the transferred charge ----
  real level = 0.0;

  always @(negedge pix_rst_n) fd = FdReset;
  always @(posedge pix_tx)    fd = FdReset - level / Follower;

  // ---- ADC: OUT taken at the strobe ----
  real strobe_out;
  int  strobes;

  always @(posedge sample) begin
    #1 strobe_out = out;
    strobes++;
  end

  // ---- record of one row ----
  string      names[10] = '{"exp_flag", "sample", "inj", "comp_clk", "g8", "g1_n", "cds_rst_n",
                            "pix_sel", "pix_tx", "pix_rst_n"};
  logic [9:0] words[RowClocks];
  logic [9:0] last_word;
  int         failures = 0;
  int         row_number = 0;
  string      row_name;

  function automatic logic [9:0] word();
    return {pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag};
  endfunction

  task automatic fail(int clock, string what);
    failures++;
    if (clock < 0)
      $display("FAIL row %0d (%s): %s", row_number, row_name, what);
    else
      $display("FAIL row %0d (%s) clock %0d: %s", row_number, row_name, clock, what);
  endtask

  // line at a clock of the row; clock -1 is the last clock of the row before
  function automatic logic line(int index, int clock);
    return clock < 0 ? last_word[index] : words[clock][index];
  endfunction

  function automatic int rises(int index);
    int count = 0;
    for (int clock = 0; clock < RowClocks; clock++)
      if (line(index, clock) && !line(index, clock - 1)) count++;
    return count;
  endfunction

  function automatic int falls(int index);
    int count = 0;
    for (int clock = 0; clock < RowClocks; clock++)
      if (!line(index, clock) && line(index, clock - 1)) count++;
    return count;
  endfunction

  // first clock at which the line is 1 (or 0), or RowClocks if never
  function automatic int first(int index, logic value);
    for (int clock = 0; clock < RowClocks; clock++)
      if (line(index, clock) === value) return clock;
    return RowClocks;
  endfunction

  function automatic int first_after(int index, logic value, int start);
    for (int clock = start; clock < RowClocks; clock++)
      if (line(index, clock) === value) return clock;
    return RowClocks;
  endfunction

  // one pulse within the row: exactly one rise and one fall, rise first
  task automatic one_pulse(int index, output int rise, output int fall);
    rise = first(index, 1'b1);
    fall = first_after(index, 1'b0, rise);
    if (rises(index) != 1 || falls(index) != 1 || rise >= fall || line(index, -1))
      fail(-1, $sformatf("%s is not one pulse inside the row (%0d rises, %0d falls)", names[index],
                         rises(index), falls(index)));
  endtask

  // ---- phase order and non-overlap ----
  task automatic judge_phases(bit gain8, bit injecting);
    int reset_end, cds_open, tx_rise, tx_fall, compare_rise, compare_fall;
    int g1_rise, g1_fall, g8_rise, g8_fall, strobe_rise, strobe_fall, select_end;
    int inject_rise, inject_fall;

    // pixel reset, then the reset sample, then TX
    if (line(PixRst, 0) !== 1'b0) fail(0, "pixel not in reset at the row start");
    if (line(CdsRst, 0) !== 1'b0) fail(0, "CDS reset not closed at the row start");
    reset_end = first(PixRst, 1'b1);
    cds_open = first(CdsRst, 1'b1);
    if (rises(PixRst) != 1 || falls(PixRst) != 1 || reset_end >= RowClocks)
      fail(-1, "pixel reset does not end once");
    if (rises(CdsRst) != 1 || falls(CdsRst) != 1 || cds_open >= RowClocks)
      fail(-1, "CDS reset does not open once");
    if (cds_open <= reset_end)
      fail(cds_open, $sformatf("CDS reset opens before the pixel reset ends (clock %0d)", reset_end));

    one_pulse(PixTx, tx_rise, tx_fall);
    for (int clock = 0; clock < RowClocks; clock++)
      if (line(PixTx, clock) && !(line(CdsRst, clock) && line(PixRst, clock) && line(PixSel, clock)))
        fail(clock, "TX outside the CDS sample window");

    // range decision, ended before G1 opens
    one_pulse(CompClk, compare_rise, compare_fall);
    if (compare_rise <= tx_fall)
      fail(compare_rise, "comparator clock before TX ends");
    for (int clock = 0; clock < RowClocks; clock++)
      if (line(CompClk, clock) && (line(G1, clock) || line(G8, clock)))
        fail(clock, "comparator clock overlaps the gain flip");

    // gain flip: G1 opens, G8 closes a clock later at least; G8 opens before G1 closes
    for (int clock = -1; clock < RowClocks; clock++)
      if (line(G8, clock) && !line(G1, clock))
        fail(clock, "G8 closed while G1 is closed");
    if (gain8) begin
      one_pulse(G1, g1_rise, g1_fall);
      one_pulse(G8, g8_rise, g8_fall);
      if (g1_rise <= compare_fall)
        fail(g1_rise, "G1 opens before the comparator clock ends");
      if (g8_rise - g1_rise < 1)
        fail(g8_rise, $sformatf("G8 closes less than a clock after G1 opens (clock %0d)", g1_rise));
      if (g8_fall >= g1_fall)
        fail(g1_fall, $sformatf("G1 closes before G8 opens (clock %0d)", g8_fall));
      if (first(ExpFlag, 1'b1) != g1_rise)
        fail(first(ExpFlag, 1'b1), "exponent flag not set with the flip");
    end else begin
      if (first(G1, 1'b1) < RowClocks) fail(first(G1, 1'b1), "G1 opens in a gain-1 row");
      if (first(G8, 1'b1) < RowClocks) fail(first(G8, 1'b1), "G8 closes in a gain-1 row");
      if (first(ExpFlag, 1'b1) < RowClocks) fail(first(ExpFlag, 1'b1), "exponent flag in a gain-1 row");
    end

    // strobe: one clock, at clock 60, and nothing else changes with it
    one_pulse(Sample, strobe_rise, strobe_fall);
    if (strobe_rise != StrobeClock)
      fail(strobe_rise, $sformatf("strobe not at clock %0d", StrobeClock));
    if (strobe_fall != strobe_rise + 1)
      fail(strobe_fall, "strobe longer than one clock");
    for (int clock = strobe_rise; clock <= strobe_fall && clock < RowClocks; clock++)
      for (int index = 0; index < 10; index++)
        if (index != Sample && line(index, clock) !== line(index, clock - 1))
          fail(clock, $sformatf("%s changes at the strobe", names[index]));
    if (line(ExpFlag, strobe_rise) !== gain8)
      fail(strobe_rise, $sformatf("exponent flag %b at the strobe", line(ExpFlag, strobe_rise)));
    if (gain8 && (!line(G8, strobe_rise) || strobe_rise - g8_rise < AmplifyMin))
      fail(strobe_rise, "strobe outside the 2 us high-gain amplify phase");

    // row select over the whole CDS, off after the strobe
    select_end = first(PixSel, 1'b0);
    if (select_end <= strobe_fall || falls(PixSel) != 1)
      fail(select_end, "row select ends before the strobe");

    // injection: rises before the pixel reset ends, falls at TX
    if (injecting) begin
      one_pulse(Inj, inject_rise, inject_fall);
      if (inject_rise >= reset_end)
        fail(inject_rise, "INJ rises after the pixel reset ends");
      if (inject_fall != tx_rise)
        fail(inject_fall, $sformatf("INJ falls away from TX (clock %0d)", tx_rise));
    end else if (first(Inj, 1'b1) < RowClocks) begin
      fail(first(Inj, 1'b1), "INJ rises without tester mode and inj_en");
    end
  endtask

  // ---- model output at the strobe ----
  function automatic real expected_out(real step, bit gain8);
    real value = VRef + (gain8 ? 8.0 : 1.0) * step;
    return value < OutMin ? OutMin : value > OutMax ? OutMax : value;
  endfunction

  task automatic judge_out(real step, bit gain8);
    real want = expected_out(step, gain8);
    real error = strobe_out - want;
    if (error < 0) error = -error;
    if (error > Tolerance + 0.01 * (want - VRef))
      fail(StrobeClock, $sformatf("OUT %.4f V at the strobe, %.4f V expected at gain %0d", strobe_out,
                                  want, gain8 ? 8 : 1));
  endtask

  // ---- one row from its clock-0 edge: level in V of column step, pins set after the edge ----
  task automatic row(string name, real row_level, logic [3:0] pins, bit gain8, output real read);
    bit injecting = pins[3] && pins[2];
    int strobes_before = strobes;
    row_name = name;
    row_number++;
    #1;
    level = row_level;
    {tm, inj_en, force_g1, force_g8} = pins;
    strobe_out = 0.0;
    for (int clock = 0; clock < RowClocks; clock++) begin
      @(negedge clk) words[clock] = word();
      @(posedge clk);
    end
    read = strobe_out;
    $display("row %0d (%s): OUT %.4f V at the strobe, exponent flag %b", row_number, name, read,
             line(ExpFlag, StrobeClock));
    if (strobes - strobes_before != 1)
      fail(-1, $sformatf("%0d strobes in the row", strobes - strobes_before));
    judge_phases(gain8, injecting);
    judge_out(row_level + (injecting ? Follower * KInject * VInject : 0.0), gain8);
    last_word = words[RowClocks - 1];
  endtask

  // ---- rows ----
  // pins: {tm, inj_en, force_g1, force_g8}
  real read, plain1, plain8, injected1, injected8, ratio;

  initial begin
    // reset: the safe word, every output 0
    repeat (3) @(posedge clk);
    #10;
    if (word() !== 10'b0) begin
      failures++;
      $display("FAIL reset word %b, not all zero", word());
    end
    #5 rst_n = 1'b1;
    // the first edge after reset starts clock 1; align to clock 0 of the next row
    repeat (63) @(posedge clk);
    @(negedge clk) last_word = word();
    @(posedge clk);

    // automatic gain
    row("dark, automatic",        0.000, 4'b0000, 1'b1, read);
    row("30 mV, automatic",       0.030, 4'b0000, 1'b1, read);
    row("400 mV, automatic",      0.400, 4'b0000, 1'b0, read);
    row("60 mV, automatic",       0.060, 4'b0000, 1'b1, read);
    row("80 mV, automatic",       0.080, 4'b0000, 1'b0, read);
    row("780 mV, automatic",      0.780, 4'b0000, 1'b0, read);

    // tester pins without tm
    row("force_g8, inj_en without tm", 0.400, 4'b0101, 1'b0, read);
    row("force_g1 without tm",    0.030, 4'b0010, 1'b1, read);

    // tester mode: forced gains
    row("tm alone, 30 mV",        0.030, 4'b1000, 1'b1, read);
    row("force_g8, 100 mV",       0.100, 4'b1001, 1'b1, read);
    row("force_g8, 400 mV, clipped", 0.400, 4'b1001, 1'b1, read);
    row("force_g1, dark",         0.000, 4'b1010, 1'b0, read);
    row("force_g8, 30 mV",        0.030, 4'b1001, 1'b1, plain8);
    row("force_g1, 30 mV",        0.030, 4'b1010, 1'b0, plain1);
    row("both forces, 30 mV",     0.030, 4'b1011, 1'b0, read);

    // tester mode: injection in each forced gain, and in the automatic gain
    row("injection, force_g1",    0.030, 4'b1110, 1'b0, injected1);
    row("injection, force_g8",    0.030, 4'b1101, 1'b1, injected8);
    row("injection, automatic",   0.030, 4'b1100, 1'b1, read);
    row("after injection",        0.030, 4'b0000, 1'b1, read);

    // the injected step at gain 8 is 8 times that at gain 1
    row_name = "injected steps";
    if (injected1 - plain1 < 0.5 * Follower * KInject * VInject)
      fail(-1, $sformatf("injection moves OUT by %.4f V at gain 1", injected1 - plain1));
    else begin
      ratio = (injected8 - plain8) / (injected1 - plain1);
      if (ratio < 7.8 || ratio > 8.2)
        fail(-1, $sformatf("injected step at gain 8 is %.3f times that at gain 1", ratio));
    end

    // reset mid-row gives the safe word at once
    repeat (20) @(posedge clk);
    #20 rst_n = 1'b0;
    #1;
    if (word() !== 10'b0) begin
      failures++;
      $display("FAIL reset mid-row: word %b, not all zero", word());
    end

    $display("%0d rows", row_number);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
