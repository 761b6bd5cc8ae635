// ==================================================================
// seq_columns_cosim.sv  four columns' sequencers behind one vector pair
// ==================================================================
`timescale 1ns / 1ps

// One Icarus image serves a whole ngspice run, so a bench of several columns runs every column's
// sequencer in this one module. Column 0 gives every line; columns 1 to 3 only their own gain
// switches and exponent flags. Bits MSB first, in port order as d_cosim lists them.
module seq_columns_cosim (
  input  logic [9:0]  din,    // clk rst_n tm inj_en force_g1 force_g8 cmp0 cmp1 cmp2 cmp3
  output logic [18:0] dout    // column 0's ten lines, then g1_n g8 exp_flag of columns 1, 2, 3
);

  logic [3:0] cmp;
  logic [3:0] g1_n, g8, exp_flag;
  assign cmp = din[3:0];

  seq column0 (
    .clk (din[9]), .rst_n (din[8]), .tm (din[7]), .inj_en (din[6]), .force_g1 (din[5]),
    .force_g8 (din[4]), .cmp (cmp[3]),
    .pix_rst_n (dout[18]), .pix_tx (dout[17]), .pix_sel (dout[16]), .cds_rst_n (dout[15]),
    .g1_n (g1_n[0]), .g8 (g8[0]), .comp_clk (dout[12]), .inj (dout[11]), .sample (dout[10]),
    .exp_flag (exp_flag[0])
  );
  assign dout[14] = g1_n[0];
  assign dout[13] = g8[0];
  assign dout[9]  = exp_flag[0];

  genvar column;
  for (column = 1; column < 4; column++) begin : others
    logic pix_rst_n, pix_tx, pix_sel, cds_rst_n, comp_clk, inj, sample;
    seq sequencer (
      .clk (din[9]), .rst_n (din[8]), .tm (din[7]), .inj_en (din[6]), .force_g1 (din[5]),
      .force_g8 (din[4]), .cmp (cmp[3 - column]),
      .pix_rst_n (pix_rst_n), .pix_tx (pix_tx), .pix_sel (pix_sel), .cds_rst_n (cds_rst_n),
      .g1_n (g1_n[column]), .g8 (g8[column]), .comp_clk (comp_clk), .inj (inj), .sample (sample),
      .exp_flag (exp_flag[column])
    );
    assign dout[9 - 3 * column + 2] = g1_n[column];
    assign dout[9 - 3 * column + 1] = g8[column];
    assign dout[9 - 3 * column]     = exp_flag[column];
  end

endmodule
