// ==================================================================
// seq_cosim.sv  seq behind one input and one output vector
// ==================================================================
`timescale 1ns / 1ps

// d_cosim lists a vector's bits MSB first, so the instance line reads clk ... cmp and
// pix_rst_n ... exp_flag in port order.
module seq_cosim (
  input  logic [6:0] din,
  output logic [9:0] dout
);

  seq core (
    .clk       (din[6]),
    .rst_n     (din[5]),
    .tm        (din[4]),
    .inj_en    (din[3]),
    .force_g1  (din[2]),
    .force_g8  (din[1]),
    .cmp       (din[0]),
    .pix_rst_n (dout[9]),
    .pix_tx    (dout[8]),
    .pix_sel   (dout[7]),
    .cds_rst_n (dout[6]),
    .g1_n      (dout[5]),
    .g8        (dout[4]),
    .comp_clk  (dout[3]),
    .inj       (dout[2]),
    .sample    (dout[1]),
    .exp_flag  (dout[0])
  );

endmodule
