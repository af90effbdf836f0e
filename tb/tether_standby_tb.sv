// tether_ctrl in standby, for the activity of its routed netlist
`timescale 1ps / 1ps

module tether_standby_tb;

  localparam int HALF_PERIOD = 2000;
  localparam int STANDBY = 7;

  // The quad quiet counter runs from reset until it saturates at 64, as it has long done when
  // standby follows lock, so we wait that out before the dump.
  localparam int SETTLE = 64;

  // A whole period of the 10-bit timer and step counters, so that their toggle rates would be
  // exact means if the gated clock ever let them count in standby.
  localparam int CYCLES = 1024;

  // the codes the standby bench holds in its analog blocks
  localparam logic [4:0] BAND = 5'd9;
  localparam logic [2:0] GM = 3'd4;
  localparam logic [4:0] N = 5'd16;

  // div, lead and quad stay still, as they do in standby with the divider in reset
  logic       refb = 1'b0, rst_n = 1'b0, div = 1'b0, lead = 1'b0, quad = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic       en, run, gm_en, cp_en, rstb, hold, preset, samp_en, pre_en;
  logic       locked, cal_fail, wake_fail;
  logic [1:0] vsel;
  logic [4:0] band, n;
  logic [2:0] gm;

  tether_ctrl dut (.*);

  always #HALF_PERIOD refb = ~refb;

  int checks = 0, failures = 0;

  task automatic check(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 10) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge refb);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge refb);
    reg_we = 1'b0;
    reg_addr = 3'd4;
  endtask

  // state register and the analog controls as standby sets them
  task automatic check_standby();
    check(reg_rdata[7:4] === 4'(STANDBY), $sformatf("state %0d, not standby", reg_rdata[7:4]));
    check({en, hold} === 2'b11, "en or hold low");
    check({run, rstb, gm_en, cp_en, preset, samp_en, pre_en} === 7'd0, "a loop control is high");
    check({band, gm, n} === {BAND, GM, N}, $sformatf("codes band %0d gm %0d n %0d", band, gm, n));
  endtask

  initial begin
    int waited;

    // reset with refb running, then out of OFF once the bias wait is over
    repeat (8) @(negedge refb);
    rst_n = 1'b1;
    waited = 0;
    while (reg_rdata[7:4] === 4'd0 && waited < 80) begin
      @(negedge refb);
      waited++;
    end
    check(reg_rdata[7:4] !== 4'd0 && !$isunknown(reg_rdata), "the logic never left OFF");

    // manual band, then standby
    write_register(3'd0, 8'b10);
    write_register(3'd2, 8'(BAND));
    write_register(3'd0, 8'b11);
    repeat (4) @(negedge refb);
    check_standby();
    repeat (SETTLE) @(negedge refb);

    // activity over whole refb cycles in standby only, from one falling edge to another
    $dumpfile("standby.vcd");
    $dumpvars(2, dut);
    repeat (CYCLES) begin
      @(negedge refb);
      check_standby();
    end

    $display("standby tb: cycles = %0d checks = %0d failures = %0d", CYCLES, checks, failures);
    $finish;
  end

endmodule
