// Calibration and supervision logic of the MICA-Lock PLL.
module mica_lock_logic (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       clk_count,
  input  logic       lk,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_cp,
  output logic       en_out,
  output logic       sel_lo,
  output logic       sel_mid,
  output logic       sel_hi,
  output logic       locked,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lock_lost
);

  // REGISTER ADDRESSES
  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_BAND_SET = 4'h1;
  localparam logic [3:0] ADDR_TRIM_SET = 4'h2;
  localparam logic [3:0] ADDR_STATUS   = 4'h3;
  localparam logic [3:0] ADDR_BAND     = 4'h4;
  localparam logic [3:0] ADDR_TRIM     = 4'h5;
  localparam logic [3:0] ADDR_GAIN_LO  = 4'h6;
  localparam logic [3:0] ADDR_GAIN_HI  = 4'h7;
  localparam logic [3:0] ADDR_COUNT_LO = 4'h8;
  localparam logic [3:0] ADDR_COUNT_HI = 4'h9;

  logic [1:0]  reset_chain;
  logic        reset_n;
  logic        enable;
  logic        manual;
  logic        relock;
  logic        start;
  logic        clear_loss;
  logic [3:0]  band_set;
  logic [3:0]  trim_set;
  logic        count_start;
  logic        count_long;
  logic        count_abort;
  logic        count_ready;
  logic        count_done;
  logic [15:0] count;
  logic        monitor_run;
  logic        in_lock;
  logic        loss;
  logic [3:0]  state_code;
  logic [15:0] gain;
  logic        unused_wdata;
  logic [7:0]  gain_low, gain_high, count_low, count_high;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n) reset_chain <= '0;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // CONTROL REGISTERS
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      enable     <= 1'b0;
      manual     <= 1'b0;
      relock     <= 1'b0;
      start      <= 1'b0;
      clear_loss <= 1'b0;
      band_set   <= '0;
      trim_set   <= '0;
    end else begin
      start      <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[1];
      clear_loss <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[4];
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable <= reg_wdata[0];
            manual <= reg_wdata[2];
            relock <= reg_wdata[3];
          end
          ADDR_BAND_SET: band_set <= reg_wdata[3:0];
          ADDR_TRIM_SET: trim_set <= reg_wdata[3:0];
          default: ;
        endcase
      end
    end

  // LOSS FLAG
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n)        lock_lost <= 1'b0;
    else if (loss)       lock_lost <= 1'b1;
    else if (clear_loss) lock_lost <= 1'b0;

  assign locked       = in_lock;
  assign unused_wdata = ^reg_wdata[7:5];

  // READ
  assign {gain_high, gain_low}   = gain;
  assign {count_high, count_low} = count;

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {4'd0, relock, manual, 1'b0, enable};
      ADDR_BAND_SET: reg_rdata = {4'd0, band_set};
      ADDR_TRIM_SET: reg_rdata = {4'd0, trim_set};
      ADDR_STATUS:   reg_rdata = {state_code, lock_lost, cal_fail, cal_done, locked};
      ADDR_BAND:     reg_rdata = {4'd0, band};
      ADDR_TRIM:     reg_rdata = {4'd0, trim};
      ADDR_GAIN_LO:  reg_rdata = gain_low;
      ADDR_GAIN_HI:  reg_rdata = gain_high;
      ADDR_COUNT_LO: reg_rdata = count_low;
      ADDR_COUNT_HI: reg_rdata = count_high;
      default:       reg_rdata = 8'd0;
    endcase
  end

  // BLOCKS
  mica_lock_sequencer sequencer (
    .clk_logic   (clk_logic),
    .reset_n     (reset_n),
    .enable      (enable),
    .manual      (manual),
    .relock      (relock),
    .start       (start),
    .band_set    (band_set),
    .trim_set    (trim_set),
    .count_ready (count_ready),
    .count_done  (count_done),
    .count       (count),
    .in_lock     (in_lock),
    .count_start (count_start),
    .count_long  (count_long),
    .count_abort (count_abort),
    .monitor_run (monitor_run),
    .state_code  (state_code),
    .band        (band),
    .trim        (trim),
    .en_bias     (en_bias),
    .en_vco      (en_vco),
    .en_cp       (en_cp),
    .en_out      (en_out),
    .sel_lo      (sel_lo),
    .sel_mid     (sel_mid),
    .sel_hi      (sel_hi),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .gain        (gain)
  );

  mica_lock_counter counter (
    .clk_logic   (clk_logic),
    .reset_n     (reset_n),
    .rst_n       (rst_n),
    .clk_count   (clk_count),
    .start       (count_start),
    .long_window (count_long),
    .abort       (count_abort),
    .ready       (count_ready),
    .done        (count_done),
    .count       (count)
  );

  mica_lock_monitor monitor (
    .clk_logic (clk_logic),
    .reset_n   (reset_n),
    .lk        (lk),
    .run       (monitor_run),
    .in_lock   (in_lock),
    .loss      (loss)
  );

endmodule
