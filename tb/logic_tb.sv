// Self-checking testbench of the calibration logic around a behavioural oscillator.
`timescale 1ns / 1fs

module logic_tb;

  localparam real TARGET_GHZ = 4.0;   // 16 x 250 MHz, so the logic clock is 16 ns
  localparam real BAND_STEP  = 0.04667;
  localparam real TOP_GHZ    = 4.35;  // band 0 at vctrl 0.9 V
  localparam real VDD        = 1.8;
  localparam real PRESET_TAU = 740.0; // ns
  localparam real LOOP_TAU   = 300.0; // ns
  localparam real DETECTOR_PUMP_GAIN = 1.25;  // written by rtl/trim_table.py

  logic       clk_logic = 1'b0;
  logic       clk_count = 1'b0;
  logic       rst_n = 1'b0;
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

  mica_lock_logic dut (.*);

  // SCENARIO
  real offset_ghz = 0.0;     // shift of every band
  real kvco_ghz   = 0.090;   // per volt
  bit  stopped    = 1'b0;    // oscillator dead
  bit  free_run   = 1'b0;    // counter fed at a fixed frequency
  real free_ghz   = 3.7;
  bit  lock_block = 1'b0;    // lk held low
  bit  lock_drop  = 1'b0;    // lk forced low

  real vctrl = 0.0;
  int  failures = 0;
  int  cases = 0;
  longint cycle = 0;

  function automatic real frequency(input int code, input real v);
    return TOP_GHZ + offset_ghz - BAND_STEP * code + kvco_ghz * (v - VDD / 2);
  endfunction

  function automatic real lock_voltage(input int code);
    return VDD / 2 + (TARGET_GHZ - frequency(code, VDD / 2)) / kvco_ghz;
  endfunction

  // CLOCKS
  always #8.0 clk_logic = ~clk_logic;

  always @(posedge clk_logic) cycle <= cycle + 1;

  initial begin
    #3.1;
    forever begin
      if (stopped || !en_vco) begin
        #1.0;
      end else begin
        #(32.0 / (free_run ? free_ghz : frequency(band, vctrl)));
        clk_count = ~clk_count;
      end
    end
  end

  // CONTROL VOLTAGE AND LOCK FLAG
  always @(posedge clk_logic) begin
    if (sel_lo)       vctrl <= vctrl + (VDD / 3 - vctrl) * (1.0 - $exp(-16.0 / PRESET_TAU));
    else if (sel_mid) vctrl <= vctrl + (VDD / 2 - vctrl) * (1.0 - $exp(-16.0 / PRESET_TAU));
    else if (sel_hi)  vctrl <= vctrl + (2 * VDD / 3 - vctrl) * (1.0 - $exp(-16.0 / PRESET_TAU));
    else if (en_cp)   vctrl <= vctrl + (lock_voltage(band) - vctrl) * (1.0 - $exp(-16.0 / LOOP_TAU));
  end

  always @(negedge clk_logic) begin
    #3.7;
    lk <= en_cp && !lock_block && !lock_drop && lock_voltage(band) > 0.1 &&
          lock_voltage(band) < VDD - 0.1 && (vctrl - lock_voltage(band)) ** 2 < 4e-6;
  end

  always @(posedge clk_logic)
    if (rst_n && (sel_lo + sel_mid + sel_hi > 1)) begin
      $display("FAIL: two presets selected at cycle %0d", cycle);
      failures++;
    end

  // REGISTER ACCESS
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_logic);
    reg_we    = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  function automatic logic [3:0] state_now();
    return dut.sequencer.state;
  endfunction

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL: %s", what);
      failures++;
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    vctrl = 0.0;
    repeat (3) @(posedge clk_logic);
    #2 rst_n = 1'b1;
    repeat (3) @(posedge clk_logic);
  endtask

  task automatic wait_for(input logic [3:0] code, input int limit, output int waited);
    waited = 0;
    while (state_now() != code && waited < limit) begin
      @(posedge clk_logic);
      waited++;
    end
  endtask

  function automatic real distance(input int code);
    return (frequency(code, VDD / 2) > TARGET_GHZ) ? frequency(code, VDD / 2) - TARGET_GHZ
                                                   : TARGET_GHZ - frequency(code, VDD / 2);
  endfunction

  function automatic int nearest_band();
    int best;
    best = 0;
    for (int code = 1; code < 16; code++)
      if (distance(code) < distance(best))
        best = code;
    return best;
  endfunction

  function automatic int trim_for(input real gain);
    for (int t = 0; t < 15; t++)
      if (gain >= 2073.6 / DETECTOR_PUMP_GAIN / $sqrt((12.0 + t) * (13.0 + t))) return t;
    return 15;
  endfunction

  // CASES
  task automatic calibrate(input string name, input real offset, input real kvco);
    int         waited;
    longint     search_start;
    longint     choose_start;
    longint     close_cycle;
    logic [7:0] low, high;
    real        expected_gain;
    int         measured_gain;
    int         best;

    cases++;
    offset_ghz = offset;
    kvco_ghz   = kvco;
    restart();
    write(4'h0, 8'h01);
    wait_for(4'd3, 1000, waited);
    search_start = cycle;
    wait_for(4'd4, 10000, waited);
    choose_start = cycle;
    wait_for(4'd5, 60000, waited);
    close_cycle = cycle;
    expect_true(state_now() == 4'd5, {name, ": reached CLOSE"});
    best = nearest_band();
    expected_gain = kvco * 1e3 * (VDD / 3) / 64.0 * 8192 * 16e-3;
    wait_for(4'd7, 3000, waited);
    read(4'h6, low);
    read(4'h7, high);
    measured_gain = int'({high, low});
    $display("%s: band %0d (nearest %0d), gain %0d (expected %.1f), trim %0d, lock %0d cycles after CLOSE, SEARCH %0d and CHOOSE %0d cycles",
             name, band, best, measured_gain, expected_gain, trim, cycle - close_cycle, choose_start - search_start,
             close_cycle - choose_start);
    // Two bands nearly equally far from the target are told apart by the
    // count only to within one count of the mean (0.5 MHz).
    expect_true(band == 4'(best) ||
                distance(int'(band)) < distance(best) + 0.001,
                {name, ": band nearest the target at VDD/2"});
    expect_true(measured_gain > expected_gain - 3 && measured_gain < expected_gain + 3, {name, ": gain"});
    expect_true(int'(trim) >= trim_for(expected_gain) - 1 && int'(trim) <= trim_for(expected_gain) + 1, {name, ": trim"});
    expect_true(state_now() == 4'd7 && locked && cal_done && !cal_fail && en_cp && !(sel_lo | sel_mid | sel_hi),
                {name, ": locked with the pump on and presets off"});
  endtask

  task automatic calibration_fails(input string name);
    int         waited;
    logic [7:0] low, high;
    real        expected;
    cases++;
    restart();
    write(4'h0, 8'h01);
    wait_for(4'd9, 90000, waited);
    repeat (2) @(posedge clk_logic);
    read(4'h8, low);
    read(4'h9, high);
    $display("%s: state %0d after %0d cycles, band %0d, last count %0d", name, state_now(), waited, band, {high, low});
    if (free_run) begin
      expected = 8192.0 * free_ghz / TARGET_GHZ;
      expect_true({high, low} > expected - 1.5 && {high, low} < expected + 1.5, {name, ": last count"});
    end
    expect_true(cal_fail && state_now() == 4'd9 && !cal_done && !locked, {name, ": FAIL"});
    expect_true(!en_cp && !en_vco && !(sel_lo | sel_mid | sel_hi), {name, ": everything off in FAIL"});
    write(4'h0, 8'h00);
    repeat (2) @(posedge clk_logic);
    expect_true(!cal_fail && state_now() == 4'd0, {name, ": FAIL left when enable is cleared"});
    offset_ghz = 0.0;
    kvco_ghz   = 0.090;
    stopped    = 1'b0;
    free_run   = 1'b0;
    lock_block = 1'b0;
  endtask

  initial begin
    int         waited;
    logic [7:0] value;

    // CALIBRATION
    calibrate("typical",        0.0,    0.090);
    calibrate("slow corner",   -0.150,  0.075);
    calibrate("fast corner",    0.190,  0.115);
    calibrate("band 0 edge",   -0.345,  0.090);
    calibrate("band 15 edge",   0.345,  0.090);
    calibrate("low gain",       0.010,  0.040);

    // FAILURES
    offset_ghz = -0.40;
    calibration_fails("target above the range");
    offset_ghz = 0.40;
    calibration_fails("target below the range");
    stopped = 1'b1;
    calibration_fails("stopped oscillator");
    free_run = 1'b1;
    calibration_fails("free-running divider");
    free_run = 1'b1;
    free_ghz = 4.7;
    calibration_fails("fixed 4.7 GHz");
    free_ghz = 3.7;
    kvco_ghz = 0.0;
    calibration_fails("gain below the floor");
    lock_block = 1'b1;
    calibration_fails("no lock after one retry");

    // RESTART IN CHOOSE
    cases++;
    offset_ghz = 0.06;
    restart();
    write(4'h0, 8'h01);
    wait_for(4'd4, 5000, waited);
    repeat (5000) @(posedge clk_logic);
    write(4'h0, 8'h03);
    @(posedge clk_logic);
    #1;
    expect_true(state_now() == 4'd3 && sel_mid, "restart: start command in CHOOSE returns to SEARCH");
    wait_for(4'd7, 60000, waited);
    expect_true(state_now() == 4'd7 && band == 4'(nearest_band()), "restart: calibration completes");
    offset_ghz = 0.0;

    // LOSS OF LOCK
    cases++;
    restart();
    write(4'h0, 8'h01);
    wait_for(4'd7, 60000, waited);
    lock_drop = 1'b1;
    @(negedge clk_logic);
    lock_drop = 1'b0;
    repeat (20) @(posedge clk_logic);
    expect_true(locked && !lock_lost, "loss: one bad sample is ignored");
    lock_drop = 1'b1;
    repeat (12) @(posedge clk_logic);
    expect_true(!locked && lock_lost && state_now() == 4'd7, "loss: sticky flag, no relock");
    lock_drop = 1'b0;
    repeat (40) @(posedge clk_logic);
    expect_true(locked && lock_lost, "loss: lock regained, flag kept");
    write(4'h0, 8'h11);
    @(posedge clk_logic);
    #1;
    expect_true(!lock_lost, "loss: flag cleared");
    write(4'h0, 8'h09);
    lock_drop = 1'b1;
    repeat (12) @(posedge clk_logic);
    lock_drop = 1'b0;
    expect_true(lock_lost && state_now() == 4'd3, "loss: relock restarts SEARCH");
    wait_for(4'd7, 60000, waited);
    expect_true(locked && cal_done, "loss: locked again after relock");

    // MANUAL
    cases++;
    restart();
    write(4'h1, 8'h06);
    write(4'h2, 8'h0b);
    write(4'h0, 8'h05);
    wait_for(4'd8, 1000, waited);
    repeat (2) @(posedge clk_logic);
    expect_true(band == 4'd6 && trim == 4'd11 && en_cp && !(sel_lo | sel_mid | sel_hi), "manual: band, trim, pump");
    wait_for(4'd15, 200, waited);
    expect_true(locked && !cal_done, "manual: lock monitor runs");
    write(4'h1, 8'h05);
    repeat (2) @(posedge clk_logic);
    expect_true(band == 4'd5, "manual: band follows BAND_SET");

    // REGISTERS
    cases++;
    read(4'h0, value);  expect_true(value == 8'h05, "registers: CTRL");
    read(4'h1, value);  expect_true(value == 8'h05, "registers: BAND_SET");
    read(4'h2, value);  expect_true(value == 8'h0b, "registers: TRIM_SET");
    read(4'h3, value);  expect_true(value == {4'd8, 4'b0001}, "registers: STATUS");
    read(4'h4, value);  expect_true(value == 8'h05, "registers: BAND");
    read(4'h5, value);  expect_true(value == 8'h0b, "registers: TRIM");
    read(4'hf, value);  expect_true(value == 8'h00, "registers: unused address");
    write(4'h0, 8'h00);
    repeat (2) @(posedge clk_logic);
    expect_true(!(en_bias | en_vco | en_cp | en_out | locked), "registers: enable cleared turns everything off");

    $display("logic_tb_cases = %0d", cases);
    $display("logic_tb_failures = %0d", failures);
    $finish(0);
  end

endmodule
