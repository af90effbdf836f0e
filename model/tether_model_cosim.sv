// tether_ctrl and the ring divider for d_cosim in one library, packed into one input and one
// output vector. Two Verilator libraries in one ngspice process crashed it, so the divider
// shares the logic's.
`timescale 1ps / 1ps

module tether_model_cosim (
  input  logic [16:0] pins_in,
  output logic [27:0] pins_out
);

  // pins_in, MSB first: ph2 refb rst_n lead quad reg_we reg_addr[2:0] reg_wdata[7:0]
  logic       ph2, refb, rst_n, lead, quad, reg_we, div;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;

  assign {ph2, refb, rst_n, lead, quad, reg_we, reg_addr, reg_wdata} = pins_in;

  // pins_out, MSB first: en run gm_en cp_en rstb hold preset vsel[1:0] samp_en pre_en
  // band[4:0] gm[2:0] n[4:0] locked cal_fail wake_fail div
  logic       en, run, gm_en, cp_en, rstb, hold, preset, samp_en, pre_en;
  logic       locked, cal_fail, wake_fail;
  logic [1:0] vsel;
  logic [4:0] band, n;
  logic [2:0] gm;

  assign pins_out = {en, run, gm_en, cp_en, rstb, hold, preset, vsel, samp_en, pre_en,
                     band, gm, n, locked, cal_fail, wake_fail, div};

  tether_divider divider (.ck(ph2), .rstb, .n, .div);

  tether_ctrl ctrl (
    .refb, .rst_n, .div, .lead, .quad, .reg_we, .reg_addr, .reg_wdata, .reg_rdata(),
    .en, .run, .gm_en, .cp_en, .rstb, .hold, .preset, .vsel, .samp_en, .pre_en,
    .band, .gm, .n, .locked, .cal_fail, .wake_fail
  );

endmodule
