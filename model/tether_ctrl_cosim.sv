// tether_ctrl for XSPICE d_cosim: one input and one output vector, since Verilator reorders ports
`timescale 1ps / 1ps

module tether_ctrl_cosim (
  input  logic [16:0] pins_in,
  output logic [26:0] pins_out
);

  // pins_in, MSB first: refb rst_n div lead quad reg_we reg_addr[2:0] reg_wdata[7:0]
  logic       refb, rst_n, div, lead, quad, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;

  assign {refb, rst_n, div, lead, quad, reg_we, reg_addr, reg_wdata} = pins_in;

  // pins_out, MSB first: en run gm_en cp_en rstb hold preset vsel[1:0] samp_en pre_en
  // band[4:0] gm[2:0] n[4:0] locked cal_fail wake_fail
  // The register read port is left out because d_cosim garbled the top bits of a 35-bit output
  // vector; the deck reads lock and failures from their own pins.
  logic       en, run, gm_en, cp_en, rstb, hold, preset, samp_en, pre_en;
  logic       locked, cal_fail, wake_fail;
  logic [1:0] vsel;
  logic [4:0] band, n;
  logic [2:0] gm;

  assign pins_out = {en, run, gm_en, cp_en, rstb, hold, preset, vsel, samp_en, pre_en,
                     band, gm, n, locked, cal_fail, wake_fail};

  tether_ctrl ctrl (
    .refb, .rst_n, .div, .lead, .quad, .reg_we, .reg_addr, .reg_wdata, .reg_rdata(),
    .en, .run, .gm_en, .cp_en, .rstb, .hold, .preset, .vsel, .samp_en, .pre_en,
    .band, .gm, .n, .locked, .cal_fail, .wake_fail
  );

endmodule
