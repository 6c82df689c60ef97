// Start-up sequencer, band search, pump trim and lock supervision.
module mica_lock_sequencer (
  input  logic        clk_logic,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        manual,
  input  logic        relock,
  input  logic        start,
  input  logic [3:0]  band_set,
  input  logic [3:0]  trim_set,
  input  logic        count_ready,
  input  logic        count_done,
  input  logic [15:0] count,
  input  logic        in_lock,
  output logic        count_start,
  output logic        count_long,
  output logic        count_abort,
  output logic        monitor_run,
  output logic [3:0]  state_code,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_cp,
  output logic        en_out,
  output logic        sel_lo,
  output logic        sel_mid,
  output logic        sel_hi,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [15:0] gain
);

  // STATE CODES
  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] START   = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] CHOOSE  = 4'd4;
  localparam logic [3:0] CLOSE   = 4'd5;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] MANUAL  = 4'd8;
  localparam logic [3:0] FAIL    = 4'd9;

  // TIMING
  localparam int BIAS_CYCLES    = 256;
  localparam int START_CYCLES   = 64;
  localparam int SETTLE_CYCLES  = 512;
  localparam int ACQUIRE_CYCLES = 1024;
  localparam int SEARCH_WINDOW  = 512;   // target count of a search window
  localparam int GAIN_WINDOW    = 8192;  // target count of a gain window

  // Half of the 82 counts that the lowest planned Kvco (70 MHz/V at 1.71 V)
  // gives. A divider that free-runs whatever the band and preset gives 0 +-2.
  localparam int GAIN_FLOOR = 40;

  // Written by rtl/trim_table.py for g = 1.25 (make trim-table). Do not edit.
  // Lowest gain count (8192 cycles between VDD/3 and 2*VDD/3) of each trim code. The boundary
  // between codes t and t+1 is 1658.88 / sqrt((12 + t) * (13 + t)), rounded up,
  // so that g * Icp * Kvco stays nearest 13,500 uA MHz/V.
  function automatic logic [7:0] trim_floor(input logic [3:0] code);
    case (code)
      4'd0:    return 8'd133;
      4'd1:    return 8'd123;
      4'd2:    return 8'd115;
      4'd3:    return 8'd108;
      4'd4:    return 8'd101;
      4'd5:    return 8'd95;
      4'd6:    return 8'd90;
      4'd7:    return 8'd86;
      4'd8:    return 8'd81;
      4'd9:    return 8'd78;
      4'd10:   return 8'd74;
      4'd11:   return 8'd71;
      4'd12:   return 8'd68;
      4'd13:   return 8'd66;
      4'd14:   return 8'd63;
      default: return 8'd0;
    endcase
  endfunction
  // End of the lines written by rtl/trim_table.py

  // PRESETS
  localparam logic [1:0] PRESET_NONE = 2'd0;
  localparam logic [1:0] PRESET_LO   = 2'd1;
  localparam logic [1:0] PRESET_MID  = 2'd2;
  localparam logic [1:0] PRESET_HI   = 2'd3;

  logic [3:0]  state,    state_next;
  logic [9:0]  timer,    timer_next;
  logic [9:0]  settle;
  logic [1:0]  preset,   preset_next;
  logic [3:0]  band_next;
  logic [3:0]  trim_next;
  logic        en_bias_next, en_vco_next, en_cp_next, en_out_next;
  logic [1:0]  search_bit, search_bit_next;
  logic        on_high,  on_high_next;     // counting at 2*VDD/3
  logic        on_second, on_second_next;  // counting the neighbour
  logic [3:0]  first,    first_next;       // search result
  logic [3:0]  second,   second_next;      // its neighbour
  logic [15:0] low_count, low_count_next;  // count at VDD/3 of the band in hand
  logic [16:0] first_sum, first_sum_next;
  logic [16:0] first_gain, first_gain_next;
  logic [16:0] second_sum, second_sum_next;
  logic [16:0] second_gain, second_gain_next;
  logic        deciding, deciding_next;    // both bands counted
  logic        busy,     busy_next;
  logic        retried,  retried_next;
  logic [15:0] gain_next;
  logic        go_search, go_manual, go_fail;

  logic        settled;
  logic [3:0]  search_keep;
  logic        result;                     // count_done a cycle later
  logic [16:0] pair_sum;                   // of low_count and count
  logic [16:0] pair_gain;
  logic        gain_low;
  logic [16:0] first_distance;
  logic [16:0] second_distance;
  logic        take_second;
  logic [16:0] chosen_gain;
  logic [3:0]  chosen_trim;
  logic [15:0] pair_gain_word;
  logic [15:0] chosen_gain_word;

  function automatic logic [16:0] distance(input logic [16:0] sum);
    return (sum >= 17'(2 * GAIN_WINDOW)) ? sum - 17'(2 * GAIN_WINDOW) : 17'(2 * GAIN_WINDOW) - sum;
  endfunction

  function automatic logic [3:0] trim_for_gain(input logic [16:0] value);
    logic [3:0] code;
    code = 4'd15;
    for (int t = 15; t >= 0; t--)
      if (value[16] == 1'b0 && value >= {9'd0, trim_floor(4'(t))}) code = 4'(t);
    return code;
  endfunction

  // MEASUREMENTS
  assign settled     = (settle == 10'(SETTLE_CYCLES));
  // A count above the window is a fast oscillator, so the trial bit stays set.
  assign search_keep = (count > 16'(SEARCH_WINDOW)) ? band : band & ~(4'd1 << search_bit);
  assign gain_low    = pair_gain[16] || pair_gain < 17'(GAIN_FLOOR);

  assign first_distance  = distance(first_sum);
  assign second_distance = distance(second_sum);
  assign take_second     = second_distance < first_distance;
  assign chosen_gain     = take_second ? second_gain : first_gain;
  assign chosen_trim     = trim_for_gain(chosen_gain);

  assign pair_gain_word   = pair_gain[15:0];
  assign chosen_gain_word = chosen_gain[15:0];

  // A count is acted on one cycle after it arrives, with its sum and
  // difference already registered, to keep the adders out of the state logic.
  // COUNT holds its value until the next window is read.
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      result    <= 1'b0;
      pair_sum  <= '0;
      pair_gain <= '0;
    end else begin
      result    <= count_done;
      pair_sum  <= {1'b0, low_count} + {1'b0, count};
      pair_gain <= {1'b0, count} - {1'b0, low_count};
    end

  // NEXT STATE
  always_comb begin
    state_next       = state;
    timer_next       = timer;
    preset_next      = preset;
    band_next        = band;
    trim_next        = trim;
    en_bias_next     = en_bias;
    en_vco_next      = en_vco;
    en_cp_next       = en_cp;
    en_out_next      = en_out;
    search_bit_next  = search_bit;
    on_high_next     = on_high;
    on_second_next   = on_second;
    first_next       = first;
    second_next      = second;
    low_count_next   = low_count;
    first_sum_next   = first_sum;
    first_gain_next  = first_gain;
    second_sum_next  = second_sum;
    second_gain_next = second_gain;
    deciding_next    = deciding;
    busy_next        = busy;
    retried_next     = retried;
    gain_next        = gain;
    count_start      = 1'b0;
    count_long       = 1'b0;
    go_search        = 1'b0;
    go_manual        = 1'b0;
    go_fail          = 1'b0;

    if (!enable) begin
      state_next   = OFF;
      preset_next  = PRESET_NONE;
      en_bias_next = 1'b0;
      en_vco_next  = 1'b0;
      en_cp_next   = 1'b0;
      en_out_next  = 1'b0;
      busy_next    = 1'b0;
    end else begin
      case (state)
        OFF: begin
          state_next   = BIAS;
          timer_next   = 10'(BIAS_CYCLES - 1);
          en_bias_next = 1'b1;
        end

        BIAS:
          if (timer == 0) begin
            state_next  = START;
            timer_next  = 10'(START_CYCLES - 1);
            en_vco_next = 1'b1;
            en_out_next = 1'b1;
            band_next   = 4'd8;
            trim_next   = 4'd8;
            preset_next = PRESET_MID;
          end else begin
            timer_next = timer - 10'd1;
          end

        START:
          if (timer == 0) begin
            go_manual    = manual;
            go_search    = !manual;
            retried_next = 1'b0;
          end else begin
            timer_next = timer - 10'd1;
          end

        SEARCH:
          if (manual) begin
            go_manual = 1'b1;
          end else if (start) begin
            go_search    = 1'b1;
            retried_next = 1'b0;
          end else if (!busy) begin
            if (count_ready && settled) begin
              count_start = 1'b1;
              busy_next   = 1'b1;
            end
          end else if (result) begin
            busy_next = 1'b0;
            if (count == 0) begin
              go_fail = 1'b1;
            end else if (search_bit == 0) begin
              state_next     = CHOOSE;
              on_high_next   = 1'b0;
              on_second_next = 1'b0;
              deciding_next  = 1'b0;
              first_next     = search_keep;
              second_next    = (search_keep == 4'd15) ? 4'd14 : search_keep + 4'd1;
              band_next      = search_keep;
              preset_next    = PRESET_LO;
            end else begin
              search_bit_next = search_bit - 2'd1;
              band_next       = search_keep | (4'd1 << (search_bit - 2'd1));
            end
          end

        // The search result is counted at VDD/3 and 2*VDD/3, then its
        // neighbour. Every count changes the preset, so every count follows
        // a full settling time. The choice takes one more cycle, which keeps
        // the adders of the last count out of the trim path.
        CHOOSE:
          if (manual) begin
            go_manual = 1'b1;
          end else if (start) begin
            go_search    = 1'b1;
            retried_next = 1'b0;
          end else if (deciding) begin
            state_next    = CLOSE;
            deciding_next = 1'b0;
            band_next     = take_second ? second : first;
            trim_next     = chosen_trim;
            gain_next     = chosen_gain_word;
            preset_next   = PRESET_NONE;
            en_cp_next    = 1'b1;
          end else if (!busy) begin
            if (count_ready && settled) begin
              count_start = 1'b1;
              count_long  = 1'b1;
              busy_next   = 1'b1;
            end
          end else if (result) begin
            busy_next = 1'b0;
            if (!on_high) begin
              low_count_next = count;
              if (count == 0 || (band == 4'd15 && count > 16'(GAIN_WINDOW))) begin
                go_fail = 1'b1;
              end else begin
                on_high_next = 1'b1;
                preset_next  = PRESET_HI;
              end
            end else begin
              gain_next = pair_gain_word;
              if (count == 0 || (band == 4'd0 && count < 16'(GAIN_WINDOW)) || gain_low) begin
                go_fail = 1'b1;
              end else if (!on_second) begin
                first_sum_next  = pair_sum;
                first_gain_next = pair_gain;
                on_high_next    = 1'b0;
                on_second_next  = 1'b1;
                band_next       = second;
                preset_next     = PRESET_LO;
              end else begin
                second_sum_next  = pair_sum;
                second_gain_next = pair_gain;
                deciding_next    = 1'b1;
              end
            end
          end

        CLOSE:
          if (manual) begin
            go_manual = 1'b1;
          end else if (start) begin
            go_search    = 1'b1;
            retried_next = 1'b0;
          end else begin
            state_next = ACQUIRE;
            timer_next = 10'(ACQUIRE_CYCLES - 1);
          end

        ACQUIRE:
          if (manual) begin
            go_manual = 1'b1;
          end else if (start) begin
            go_search    = 1'b1;
            retried_next = 1'b0;
          end else if (in_lock) begin
            state_next = LOCKED;
          end else if (timer == 0) begin
            go_fail      = retried;
            go_search    = !retried;
            retried_next = 1'b1;
          end else begin
            timer_next = timer - 10'd1;
          end

        LOCKED:
          if (manual) begin
            go_manual = 1'b1;
          end else if (start || (relock && !in_lock)) begin
            go_search    = 1'b1;
            retried_next = 1'b0;
          end

        MANUAL:
          if (!manual) begin
            go_search    = 1'b1;
            retried_next = 1'b0;
          end else begin
            band_next = band_set;
            trim_next = trim_set;
          end

        FAIL: ;

        default:
          state_next = OFF;
      endcase

      if (go_search) begin
        state_next      = SEARCH;
        search_bit_next = 2'd3;
        band_next       = 4'd8;
        trim_next       = 4'd8;
        preset_next     = PRESET_MID;
        en_cp_next      = 1'b0;
        busy_next       = 1'b0;
      end

      if (go_manual) begin
        state_next  = MANUAL;
        band_next   = band_set;
        trim_next   = trim_set;
        preset_next = PRESET_NONE;
        en_cp_next  = 1'b1;
        busy_next   = 1'b0;
      end

      if (go_fail) begin
        state_next   = FAIL;
        preset_next  = PRESET_NONE;
        en_bias_next = 1'b0;
        en_vco_next  = 1'b0;
        en_cp_next   = 1'b0;
        en_out_next  = 1'b0;
        busy_next    = 1'b0;
      end
    end
  end

  // An open or draining window is dropped whenever the sequence leaves it.
  // Only these inputs can end SEARCH or CHOOSE before the count is done.
  assign count_abort = busy && !count_done && (!enable || manual || start);

  // REGISTERS
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      state       <= OFF;
      timer       <= '0;
      settle      <= '0;
      preset      <= PRESET_NONE;
      sel_lo      <= 1'b0;
      sel_mid     <= 1'b0;
      sel_hi      <= 1'b0;
      band        <= '0;
      trim        <= '0;
      en_bias     <= 1'b0;
      en_vco      <= 1'b0;
      en_cp       <= 1'b0;
      en_out      <= 1'b0;
      search_bit  <= '0;
      on_high     <= 1'b0;
      on_second   <= 1'b0;
      first       <= '0;
      second      <= '0;
      low_count   <= '0;
      first_sum   <= '0;
      first_gain  <= '0;
      second_sum  <= '0;
      second_gain <= '0;
      deciding    <= 1'b0;
      busy        <= 1'b0;
      retried     <= 1'b0;
      gain        <= '0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      monitor_run <= 1'b0;
    end else begin
      state       <= state_next;
      timer       <= timer_next;
      preset      <= preset_next;
      sel_lo      <= (preset_next == PRESET_LO);
      sel_mid     <= (preset_next == PRESET_MID);
      sel_hi      <= (preset_next == PRESET_HI);
      band        <= band_next;
      trim        <= trim_next;
      en_bias     <= en_bias_next;
      en_vco      <= en_vco_next;
      en_cp       <= en_cp_next;
      en_out      <= en_out_next;
      search_bit  <= search_bit_next;
      on_high     <= on_high_next;
      on_second   <= on_second_next;
      first       <= first_next;
      second      <= second_next;
      low_count   <= low_count_next;
      first_sum   <= first_sum_next;
      first_gain  <= first_gain_next;
      second_sum  <= second_sum_next;
      second_gain <= second_gain_next;
      deciding    <= deciding_next;
      busy        <= busy_next;
      retried     <= retried_next;
      gain        <= gain_next;
      cal_done    <= (state_next == CLOSE) || (state_next == ACQUIRE) || (state_next == LOCKED);
      cal_fail    <= (state_next == FAIL);
      monitor_run <= (state_next == CLOSE) || (state_next == ACQUIRE) ||
                     (state_next == LOCKED) || (state_next == MANUAL);

      if (preset_next != preset)                settle <= '0;
      else if (settle != 10'(SETTLE_CYCLES))   settle <= settle + 10'd1;
    end

  assign state_code = state;

endmodule
