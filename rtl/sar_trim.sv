`timescale 1ns / 1ps

// Five-bit successive-approximation search for the constant-gm bias trim.
module sar_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_start,
  input  logic       cmp,
  input  logic       en,
  output logic [4:0] trim_code,
  output logic       trim_done,
  output logic       cmp_en
);

  localparam logic [4:0] MID_CODE   = 5'b10000;
  localparam logic [2:0] LAST_CLOCK = 3'd7;  // eight clocks a step

  // POWER-DOWN FLAG
  // en low clears the pair at once, so even a pulse shorter than a clock ends
  // a search on the next edge; en_sync rises two clocks after en does. The
  // chip stops the clock while en is low, and the flag holds until it runs.
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // SYNCHRONISERS
  logic cmp_meta, cmp_sync;
  logic start_meta, start_sync, start_last;
  logic start_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      cmp_meta   <= cmp;
      cmp_sync   <= cmp_meta;
      start_meta <= trim_start;
      start_sync <= start_meta;
      start_last <= en_sync ? start_sync : 1'b1;
    end
  end

  // A start counts only once trim_start has been seen low with en high.
  assign start_rise = en_sync & start_sync & ~start_last;

  // SEARCH
  // The code changes on the first edge of a step and is judged on the edge
  // after the eighth clock. The cmp_sync read there left the comparator six
  // clocks after the change (600 ns at 10 MHz), which covers its 400 ns
  // settling with the two synchroniser clocks on top. The comparator is
  // enabled with the search and given one whole step to wake before the
  // first decision, because it draws no current while disabled.
  logic       busy;
  logic       waking;
  logic [4:0] test_bit;  // one-hot, bit under test
  logic [2:0] hold_count;

  assign cmp_en = busy & en_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_code  <= MID_CODE;
      trim_done  <= 1'b0;
      busy       <= 1'b0;
      waking     <= 1'b0;
      test_bit   <= 5'b00000;
      hold_count <= 3'd0;
    end else if (!en_sync) begin
      busy       <= 1'b0;
      waking     <= 1'b0;
      test_bit   <= 5'b00000;
      hold_count <= 3'd0;
    end else if (start_rise) begin
      trim_code  <= MID_CODE;
      trim_done  <= 1'b0;
      busy       <= 1'b1;
      waking     <= 1'b1;
      test_bit   <= 5'b10000;
      hold_count <= 3'd0;
    end else if (busy) begin
      if (hold_count == LAST_CLOCK && waking) begin
        waking     <= 1'b0;
        hold_count <= 3'd0;
      end else if (hold_count == LAST_CLOCK) begin
        trim_code  <= (cmp_sync ? trim_code : trim_code & ~test_bit) | (test_bit >> 1);
        test_bit   <= test_bit >> 1;
        hold_count <= 3'd0;
        if (test_bit[0]) begin
          busy      <= 1'b0;
          trim_done <= 1'b1;
        end
      end else begin
        hold_count <= hold_count + 3'd1;
      end
    end
  end

endmodule
