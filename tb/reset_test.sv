// Reset test: every output must be known after reset, from power-up and mid-calibration.
`timescale 1ns / 1ps

module reset_test;

  logic       clk_logic = 1'b0;
  logic       clk_count = 1'b0;
  logic       rst_n;
  logic       lk = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [3:0] trim;
  logic       en_bias, en_vco, en_cp, en_out;
  logic       sel_lo, sel_mid, sel_hi;
  logic       locked, cal_done, cal_fail, lock_lost;

  logic       clocks_on = 1'b0;
  int         unknowns = 0;
  int         mismatches = 0;
  int         checks = 0;

  mica_lock_logic dut (.*);

  // CLOCKS
  // The count clock runs 1.3 % fast and out of phase with the logic clock.
  always #8.0   if (clocks_on) clk_logic = ~clk_logic;
  always #7.897 if (clocks_on) clk_count = ~clk_count;

  wire [26:0] outputs = {reg_rdata, band, trim, en_bias, en_vco, en_cp, en_out,
                         sel_lo, sel_mid, sel_hi, locked, cal_done, cal_fail, lock_lost};

  // CHECKS
  // Every register address is read, so that reg_rdata is checked for each source.
  task automatic check(input string label);
    int previous;
    previous = unknowns;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      for (int i = 0; i < 8; i++)
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknowns++;
    end
    reg_addr = 4'h0;
    #0.1;
    for (int i = 0; i < 19; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    if ({band, trim, en_bias, en_vco, en_cp, en_out, sel_lo, sel_mid, sel_hi,
         locked, cal_done, cal_fail, lock_lost} !== 19'd0)
      mismatches++;
    checks++;
    $display("%-28s unknown bits so far %0d", label, unknowns);
    if (unknowns != previous) $display("  outputs %b", outputs);
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_logic);
    reg_we    = 1'b0;
    reg_addr  = 4'h0;
  endtask

  task automatic wait_state(input logic [3:0] code, input int limit);
    int cycles;
    cycles = 0;
    reg_addr = 4'h3;
    while (reg_rdata[7:4] !== code) begin
      @(posedge clk_logic);
      #1;
      reg_addr = 4'h3;
      cycles++;
      if (cycles > limit) $fatal(1, "state %0d not reached in %0d cycles", code, limit);
    end
  endtask

  // Reset is asserted off the clock edges and checked at once, while both
  // clocks keep running, and again after release.
  task automatic reset_during(input string label, input real offset);
    #(offset);
    rst_n = 1'b0;
    #0.5;
    check({label, ": asserted"});
    repeat (4) @(posedge clk_logic);
    #3.3;
    check({label, ": held"});
    rst_n = 1'b1;
    repeat (3) @(posedge clk_logic);
    #1;
    check({label, ": released"});
  endtask

  initial begin
    // POWER-UP
    #5;
    rst_n = 1'b0;
    #5;
    check("power-up, no clock");
    clocks_on = 1'b1;
    #100;
    check("power-up, clocks running");
    rst_n = 1'b1;
    repeat (4) @(posedge clk_logic);
    #1;
    check("power-up, released");

    // INTO SEARCH
    write(4'h0, 8'h01);
    wait_state(4'd3, 2000);
    repeat (300) @(posedge clk_logic);
    reset_during("in SEARCH", 5.37);

    // INTO CHOOSE
    write(4'h0, 8'h01);
    wait_state(4'd4, 10000);
    repeat (1200) @(posedge clk_logic);
    reset_during("in CHOOSE", 11.61);

    // INTO MANUAL
    write(4'h2, 8'h0b);
    write(4'h1, 8'h05);
    write(4'h0, 8'h05);
    wait_state(4'd8, 1000);
    lk = 1'b1;
    repeat (40) @(posedge clk_logic);
    reset_during("in MANUAL", 2.9);

    $display("reset_checks = %0d", checks);
    $display("reset_mismatches = %0d", mismatches);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
