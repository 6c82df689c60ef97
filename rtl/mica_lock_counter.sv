// Window counter of clk_count with a gray-coded crossing into clk_logic.
module mica_lock_counter (
  input  logic        clk_logic,
  input  logic        reset_n,      // clk_logic domain, released synchronously
  input  logic        rst_n,        // raw reset pin, for the clk_count domain
  input  logic        clk_count,
  input  logic        start,
  input  logic        long_window,
  input  logic        abort,
  output logic        ready,
  output logic        done,
  output logic [15:0] count
);

  localparam int SHORT_WINDOW = 512;
  localparam int LONG_WINDOW  = 8192;

  // The gray count is sampled into clk_logic four cycles after the window
  // closes. Synchroniser, decoding and the two-byte difference take four more.
  localparam int DRAIN_CYCLES = 8;

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} phase_t;

  phase_t      phase;
  logic [12:0] timer;
  logic        window;
  logic        keep;
  logic [15:0] base;

  // COUNT DOMAIN
  logic [1:0]  count_reset_chain;
  logic        count_reset_n;
  logic [1:0]  enable_chain;
  logic [15:0] binary;
  logic [15:0] gray;
  logic [15:0] binary_next;

  always_ff @(posedge clk_count or negedge rst_n)
    if (!rst_n) count_reset_chain <= '0;
    else        count_reset_chain <= {count_reset_chain[0], 1'b1};

  assign count_reset_n = count_reset_chain[1];
  assign binary_next   = binary + 16'd1;

  always_ff @(posedge clk_count or negedge count_reset_n)
    if (!count_reset_n) begin
      enable_chain <= '0;
      binary       <= '0;
      gray         <= '0;
    end else begin
      enable_chain <= {enable_chain[0], window};
      if (enable_chain[1]) begin
        binary <= binary_next;
        gray   <= binary_next ^ (binary_next >> 1);
      end
    end

  // CROSSING
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] decoded;
  logic [15:0] sample;
  logic [8:0]  low_difference;   // with the borrow in bit 8
  logic [7:0]  high_difference;

  always_comb
    for (int i = 0; i < 16; i++)
      decoded[i] = ^(gray_sync >> i);

  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      gray_meta       <= '0;
      gray_sync       <= '0;
      sample          <= '0;
      low_difference  <= '0;
      high_difference <= '0;
    end else begin
      gray_meta       <= gray;
      gray_sync       <= gray_meta;
      sample          <= decoded;
      low_difference  <= {1'b0, sample[7:0]} - {1'b0, base[7:0]};
      high_difference <= sample[15:8] - base[15:8];
    end

  // WINDOW
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      phase  <= IDLE;
      timer  <= '0;
      window <= 1'b0;
      keep   <= 1'b0;
      base   <= '0;
      count  <= '0;
      done   <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start && !abort) begin
            phase  <= OPEN;
            window <= 1'b1;
            base   <= sample;
            timer  <= long_window ? 13'(LONG_WINDOW - 1) : 13'(SHORT_WINDOW - 1);
          end
        OPEN:
          if (abort || timer == 0) begin
            phase  <= DRAIN;
            window <= 1'b0;
            keep   <= !abort;
            timer  <= 13'(DRAIN_CYCLES - 1);
          end else begin
            timer <= timer - 13'd1;
          end
        DRAIN:
          if (timer == 0) begin
            phase <= IDLE;
            if (keep && !abort) begin
              count <= {high_difference - {7'd0, low_difference[8]}, low_difference[7:0]};
              done  <= 1'b1;
            end
          end else begin
            timer <= timer - 13'd1;
            if (abort) keep <= 1'b0;
          end
        default:
          phase <= IDLE;
      endcase
    end

  assign ready = (phase == IDLE);

endmodule
