// Lock monitor on the synchronised lock-detector flag.
module mica_lock_monitor (
  input  logic clk_logic,
  input  logic reset_n,
  input  logic lk,
  input  logic run,
  output logic in_lock,
  output logic loss
);

  localparam int LOCK_RUN = 16;  // good samples in a row to declare lock

  // Loss needs a run of bad samples, so that one disturbed reference cycle
  // does not throw away a lock and, with relock set, start a calibration.
  localparam int LOSS_RUN = 4;

  logic       lk_meta;
  logic       lk_sync;
  logic [4:0] good_run;
  logic [2:0] bad_run;

  // SYNCHRONISER
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      lk_meta <= 1'b0;
      lk_sync <= 1'b0;
    end else begin
      lk_meta <= lk;
      lk_sync <= lk_meta;
    end

  // RUNS
  always_ff @(posedge clk_logic or negedge reset_n)
    if (!reset_n) begin
      good_run <= '0;
      bad_run  <= '0;
      in_lock  <= 1'b0;
      loss     <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!run) begin
        good_run <= '0;
        bad_run  <= '0;
        in_lock  <= 1'b0;
      end else if (lk_sync) begin
        bad_run <= '0;
        if (good_run != 5'(LOCK_RUN)) good_run <= good_run + 5'd1;
        if (good_run == 5'(LOCK_RUN - 1)) in_lock <= 1'b1;
      end else begin
        good_run <= '0;
        if (bad_run != 3'(LOSS_RUN)) bad_run <= bad_run + 3'd1;
        if (bad_run == 3'(LOSS_RUN - 1) && in_lock) begin
          in_lock <= 1'b0;
          loss    <= 1'b1;
        end
      end
    end

endmodule
