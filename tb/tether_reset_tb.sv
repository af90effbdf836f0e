// tether_ctrl reset test: every output bit known in reset and after its release
`timescale 1ps / 1ps

module tether_reset_tb;

  logic       refb = 1'b0, rst_n = 1'b1, div = 1'b0, lead = 1'b0, quad = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic       en, run, gm_en, cp_en, rstb, hold, preset, samp_en, pre_en;
  logic       locked, cal_fail, wake_fail;
  logic [1:0] vsel;
  logic [4:0] band, n;
  logic [2:0] gm;

  tether_ctrl dut (.*);

  // refb stays still at first, as it does while en is low
  bit clock_on = 1'b0;
  always #2000 if (clock_on) refb = ~refb;

  // output bits in one vector; reg_rdata is read at every address
  localparam int WIDTH = 27;
  localparam int READ_WIDTH = 8;
  wire [WIDTH-1:0] outputs = {en, run, gm_en, cp_en, rstb, hold, preset, vsel, samp_en, pre_en,
                              band, gm, n, locked, cal_fail, wake_fail};

  logic [WIDTH-1:0]      unknown = '0;
  logic [READ_WIDTH-1:0] unknown_read = '0;
  int                    samples = 0;

  task automatic sample_outputs();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < READ_WIDTH; i++)
        if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) unknown_read[i] = 1'b1;
    end
    samples++;
  endtask

  initial begin
    int count;

    // reset asserted with refb still, then with refb running
    #10000;
    rst_n = 1'b0;
    #10000;
    sample_outputs();
    clock_on = 1'b1;
    repeat (8) @(posedge refb);
    @(negedge refb);
    sample_outputs();

    // after release, through the bias wait into band search
    rst_n = 1'b1;
    repeat (80) begin
      @(negedge refb);
      sample_outputs();
    end

    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    for (int i = 0; i < READ_WIDTH; i++) count += unknown_read[i];
    if (count != 0) $display("unknown bits: outputs %b, reg_rdata %b", unknown, unknown_read);
    $display("reset test: samples = %0d outputs_checked = %0d unknown_outputs = %0d",
             samples, WIDTH + READ_WIDTH, count);
    $finish;
  end

endmodule
