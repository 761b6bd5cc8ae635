// ==================================================================
// melcor_column.sv  real-number model of one MELCOR column
// ==================================================================
`timescale 1ns / 1ps

// Equations, with d = COL(reset sample) - COL(now), the column step:
//   COL = sf(FD - drop),  drop = k_inject * VINJ from INJ's fall to the next pixel reset
//   OUT = VREF                                          CDS reset closed
//   OUT = VREF + offset1 + gain1 * d + square1 * d^2    G1 closed, G8 open
//   OUT = held                                          G1 and G8 open
//   OUT = VREF + offset8 + gain8 * d + square8 * d^2    G1 open, G8 closed
//   OUT = VREF                                          G1 and G8 closed (charge lost)
//   OUT clipped to out_min .. out_max
//   cmp = OUT > trip at comp_clk's rise, held until the next rise (power-up 0)
// Parameters come from the file of +melcor_params=FILE, else the design values below. The bench
// moves FD at TX itself, and the row is always selected: pix_tx and pix_sel are not used.
// +melcor_noise adds pixel-referred Gaussian noise of rms `noise` to the reset sample, one draw a
// row (the noise figure is the whole CDS noise); +melcor_seed=N sets its seed (default 1).
//
// Parameter file: one "name value" a line, "sf FD COL" lines for the follower table in rising FD
// order, "#" starts a comment. Unknown names and a table out of order stop the simulation.

module melcor_column (
  input  logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, g1_n, g8, comp_clk, inj,  // rtl/seq.sv's lines
  input  real  fd,     // floating diffusion, V, driven by the bench: reset level, then the level after transfer
  input  real  vinj,   // injection level, V
  output real  out,    // OUT, V
  output logic cmp     // range comparator after the down-shifter: 1 = OUT above the trip
);

  // ---- parameters: design values ----
  localparam int TableSize = 256;

  real vref      = 1.2;
  real gain1     = 1.0;
  real gain8     = 8.0;
  real offset1   = 0.0;
  real offset8   = 0.0;
  real square1   = 0.0;   // 1/V
  real square8   = 0.0;   // 1/V
  real out_min   = 1.1;   // VREF - 0.1
  real out_max   = 2.1;   // VREF + 0.9
  real trip      = 1.27;  // OUT level: 70 mV of column step at gain 1
  real noise     = 0.0;   // V rms at the pixel output
  real k_inject  = 0.51;  // V of FD a volt of VINJ: 12.65 mV of COL per 30 mV (inject bench) over 0.83
  real sf_fd  [0:TableSize-1];
  real sf_col [0:TableSize-1];
  int  sf_count  = 2;

  bit  noise_on  = 1'b0;
  int  seed      = 1;

  // ---- state ----
  real col_reset = 0.0;
  real drop      = 0.0;
  real col       = 0.0;
  real step      = 0.0;
  real out_value = 0.0;

  // ---- follower: table, linear between points and beyond its ends ----
  function automatic real sf(input real level);
    int i;
    i = 0;
    while (i < sf_count - 2 && level > sf_fd[i + 1])
      i = i + 1;
    return sf_col[i] + (level - sf_fd[i]) * (sf_col[i + 1] - sf_col[i]) / (sf_fd[i + 1] - sf_fd[i]);
  endfunction

  function automatic real clip(input real level);
    if (level < out_min) return out_min;
    if (level > out_max) return out_max;
    return level;
  endfunction

  // ---- parameter file ----
  task automatic load(input string path);
    int file, fields, lines;
    reg [8*256-1:0] line;
    reg [8*32-1:0] name;
    real first, second;
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "melcor_column: cannot open parameter file %0s", path);
    end
    sf_count = 0;
    lines = 0;
    while (!$feof(file)) begin
      line = 0;
      if ($fgets(line, file) == 0) break;
      lines = lines + 1;
      name = 0;
      fields = $sscanf(line, "%s %f %f", name, first, second);
      if (fields <= 0 || name[8*32-1:0] == 0 || line_is_comment(name)) continue;
      if (name == "sf") begin
        if (fields != 3 || sf_count == TableSize ||
            (sf_count > 0 && first <= sf_fd[sf_count - 1])) begin
          $fatal(1, "melcor_column: %0s line %0d: bad follower point", path, lines);
        end
        sf_fd[sf_count] = first;
        sf_col[sf_count] = second;
        sf_count = sf_count + 1;
      end else if (fields != 2) begin
        $fatal(1, "melcor_column: %0s line %0d: a name and one number are due", path, lines);
      end else begin
        case (name)
          "vref":     vref = first;
          "gain1":    gain1 = first;
          "gain8":    gain8 = first;
          "offset1":  offset1 = first;
          "offset8":  offset8 = first;
          "square1":  square1 = first;
          "square8":  square8 = first;
          "out_min":  out_min = first;
          "out_max":  out_max = first;
          "trip":     trip = first;
          "noise":    noise = first;
          "k_inject": k_inject = first;
          default: begin
            $fatal(1, "melcor_column: %0s line %0d: unknown parameter %0s", path, lines, name);
          end
        endcase
      end
    end
    $fclose(file);
    if (sf_count < 2) begin
      $fatal(1, "melcor_column: %0s: the follower table needs two points", path);
    end
  endtask

  function automatic bit line_is_comment(input reg [8*32-1:0] name);
    int i;
    // the first character of a %s field sits in the highest non-zero byte
    for (i = 31; i >= 0; i = i - 1)
      if (name[8*i +: 8] != 0)
        return name[8*i +: 8] == "#";
    return 1'b1;
  endfunction

  initial begin
    string path;
    // linear follower of 0.85 V/V, COL 1.75 V at FD 3.18 V
    sf_fd[0] = 1.0;
    sf_col[0] = 1.75 - 0.85 * 2.18;
    sf_fd[1] = 3.3;
    sf_col[1] = 1.75 + 0.85 * 0.12;
    if ($value$plusargs("melcor_params=%s", path))
      load(path);
    noise_on = $test$plusargs("melcor_noise");
    void'($value$plusargs("melcor_seed=%d", seed));
    out_value = vref;
  end

  // ---- injection: FD lowered from INJ's fall to the next pixel reset ----
  always @(negedge inj)
    drop = k_inject * vinj;

  always @(negedge pix_rst_n)
    drop = 0.0;

  // ---- follower and CDS reset sample ----
  always @(posedge cds_rst_n) begin
    col_reset = sf(fd - drop);
    if (noise_on)
      col_reset = col_reset + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
  end

  // ---- closed-loop gain of each range ----
  always @(fd, drop, cds_rst_n, g1_n, g8, col_reset) begin
    col = sf(fd - drop);
    step = col_reset - col;
    if (!cds_rst_n)
      out_value = vref;
    else if (!g1_n && !g8)
      out_value = clip(vref + offset1 + gain1 * step + square1 * step * step);
    else if (g1_n && g8)
      out_value = clip(vref + offset8 + gain8 * step + square8 * step * step);
    else if (!g1_n && g8)
      out_value = vref;  // both closed: the feedback charge is lost
    // both open: OUT holds
  end

  assign out = out_value;

  // ---- range comparator and down-shifter latch ----
  initial cmp = 1'b0;

  always @(posedge comp_clk)
    cmp <= out_value > trip;

endmodule
