// ==================================================================
// melcor_column_tb.sv  row-file bench of the column model with seq
// ==================================================================
`timescale 1ns / 1ps

// +melcor_rows=FILE: one row a line, "FD_RESET FD_SIGNAL [GAIN [VINJ]]" in V, GAIN 0 (automatic, the
// default), 1 or 8 (forced through seq's tester pins), VINJ above 0 injects through seq's tester
// mode; "#" starts a comment. Row 0 is the first line.
// +melcor_out=FILE: one line a strobe, "ROW OUT EXP_FLAG". The clock and reset follow
// benches/lib/testbed.spice: rising edges at k x 100 ns + 1 ns, reset released at 50 ns, so row r
// starts at r x 6.4 us.

module melcor_column_tb;

  localparam int MaxRows = 4096;
  localparam real Row = 6400.0;

  logic clk = 1'b0;
  logic rst_n;
  logic tm = 1'b0;
  logic force_g1 = 1'b0;
  logic force_g8 = 1'b0;
  logic inj_en = 1'b0;
  logic cmp;
  logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj, sample, exp_flag;
  real  fd = 0.0;
  real  vinj = 0.0;
  real  out;

  real fd_reset  [0:MaxRows-1];
  real fd_signal [0:MaxRows-1];
  int  gain      [0:MaxRows-1];
  real level_inj [0:MaxRows-1];
  int  rows = 0;
  int  row = 0;
  int  current = 0;
  int  out_file;

  seq sequencer (.clk, .rst_n, .tm, .inj_en, .force_g1, .force_g8, .cmp, .pix_rst_n, .pix_tx,
                 .pix_sel, .cds_rst_n, .g1_n, .g8, .comp_clk, .inj, .sample, .exp_flag);

  melcor_column column (.pix_rst_n, .pix_tx, .pix_sel, .cds_rst_n, .g1_n, .g8, .comp_clk, .inj,
                        .fd, .vinj, .out, .cmp);

  // ---- row file ----
  task automatic load(input string path);
    int file, fields, lines;
    reg [8*256-1:0] line;
    reg [8*8-1:0] mark;
    real first, second, third;
    int forced;
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "melcor_column_tb: cannot open row file %0s", path);
    end
    lines = 0;
    while (!$feof(file)) begin
      line = 0;
      if ($fgets(line, file) == 0) break;
      lines = lines + 1;
      mark = 0;
      if ($sscanf(line, "%s", mark) <= 0 || first_char(mark) == "#" || first_char(mark) == 0)
        continue;
      forced = 0;
      third = 0.0;
      fields = $sscanf(line, "%f %f %d %f", first, second, forced, third);
      if (fields < 2 || !(forced == 0 || forced == 1 || forced == 8) || third < 0.0 || rows == MaxRows) begin
        $fatal(1, "melcor_column_tb: %0s line %0d: FD_RESET FD_SIGNAL [0|1|8 [VINJ]] are due", path, lines);
      end
      fd_reset[rows] = first;
      fd_signal[rows] = second;
      gain[rows] = forced;
      level_inj[rows] = third;
      rows = rows + 1;
    end
    $fclose(file);
    if (rows == 0) begin
      $fatal(1, "melcor_column_tb: %0s holds no row", path);
    end
  endtask

  function automatic byte first_char(input reg [8*8-1:0] word);
    int i;
    for (i = 7; i >= 0; i = i - 1)
      if (word[8*i +: 8] != 0)
        return word[8*i +: 8];
    return 0;
  endfunction

  // ---- clock and reset as in the testbed ----
  initial begin
    #1;
    forever begin
      #50 clk = 1'b0;
      #50 clk = 1'b1;
    end
  end

  // a declaration's value gives no edge: the reset is driven from time 0
  initial begin
    rst_n = 1'b0;
    #50 rst_n = 1'b1;
  end

  // ---- rows: level and tester pins at the row start, the signal level at TX ----
  initial begin
    string rows_path, out_path;
    if (!$value$plusargs("melcor_rows=%s", rows_path) || !$value$plusargs("melcor_out=%s", out_path)) begin
      $fatal(1, "melcor_column_tb: +melcor_rows=FILE and +melcor_out=FILE are due");
    end
    load(rows_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) begin
      $fatal(1, "melcor_column_tb: cannot write %0s", out_path);
    end
    for (row = 0; row < rows; row = row + 1) begin
      #(row * Row + 10.0 - $realtime);
      current = row;
      fd = fd_reset[row];
      tm = gain[row] != 0 || level_inj[row] > 0.0;
      inj_en = level_inj[row] > 0.0;
      vinj = level_inj[row];
      force_g1 = gain[row] == 1;
      force_g8 = gain[row] == 8;
      @(posedge pix_tx);
      fd = fd_signal[row];
    end
    #(rows * Row + 10.0 - $realtime);
    $fclose(out_file);
    $finish(0);
  end

  // ---- strobe ----
  always @(posedge sample) begin
    #1;
    $fdisplay(out_file, "%0d %.9f %0d", current, out, exp_flag);
  end

endmodule
