// Lock detector on the detector's phase window, with the edge count kept for loss and the feedback watchdog.
module pll_lock_monitor
  import pll_controller_pkg::*;
#(
  parameter int COUNT_BITS = 8,
  parameter int ACCUMULATOR_BITS = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,             // also cleared at once by a reference loss
  input  logic [COUNT_BITS-1:0] gray,              // divider domain
  input  logic                  lock_window,       // detector: last error inside +-W
  input  logic                  lock_window_wide,  // detector: last error inside +-2W
  input  logic                  track,             // loop released; low re-bases everything
  output logic                  locked,
  output logic                  locked_next,       // locked at the next edge
  output logic                  timeout,           // one cycle: no lock within LOCK_CAPTURE_CYCLES
  output logic                  loss,              // one cycle: the count moved from its value at lock
  output logic                  slow,              // with timeout: the count since release fell behind
  output logic                  moved,             // with timeout: the count since release is not 0
  output logic                  feedback_lost,     // div_out still for FEEDBACK_STILL_CYCLES
  output logic                  proven             // locked for RETRY_CLEAR_WINDOWS windows
);

  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW_CYCLES);
  localparam int SETTLE_BITS = $clog2(REBASE_CYCLES + 1);
  localparam int RUN_BITS = $clog2(LOCK_IN_CYCLES + 1);
  localparam int OUT_BITS = $clog2(LOCK_OUT_CYCLES + 1);
  localparam int CAPTURE_BITS = $clog2(LOCK_CAPTURE_CYCLES + 1);
  localparam int STILL_BITS = $clog2(FEEDBACK_STILL_CYCLES + 1);
  localparam int PROVEN_BITS = $clog2(RETRY_CLEAR_WINDOWS + 1);
  localparam int WIDE = ACCUMULATOR_BITS + 2;
  localparam logic signed [WIDE-1:0] HIGHEST = WIDE'(2 ** (ACCUMULATOR_BITS - 1) - 1);
  localparam logic signed [WIDE-1:0] LOWEST = -HIGHEST;

  logic [COUNT_BITS-1:0]              gray_meta;
  logic [COUNT_BITS-1:0]              gray_sync;
  logic [1:0]                         window_meta;
  logic [1:0]                         window_sync;     // wide, narrow
  logic [COUNT_BITS-1:0]              divider_count;
  logic [COUNT_BITS-1:0]              previous_count;
  logic                               running;
  logic [SETTLE_BITS-1:0]             settle;
  logic                               was_locked;      // locked once since release: the loss rule holds
  logic [RUN_BITS-1:0]                run;
  logic [OUT_BITS-1:0]                outside;
  logic [CAPTURE_BITS-1:0]            capture;
  logic [STILL_BITS-1:0]              still;
  logic [WINDOW_BITS-1:0]             window_cycle;
  logic [PROVEN_BITS-1:0]             locked_windows;
  logic signed [ACCUMULATOR_BITS-1:0] accumulated;     // divider minus reference edges since release
  logic signed [ACCUMULATOR_BITS-1:0] reference;       // accumulated at lock

  logic [COUNT_BITS-1:0]              edges;           // divider edges this cycle
  logic                               slip;
  logic signed [WIDE-1:0]             sum;
  logic signed [WIDE-1:0]             accumulated_next;
  logic signed [WIDE-1:0]             drift;
  logic                               drifted;
  logic                               in_window;
  logic                               in_wide;

  // SYNCHRONISERS
  // sampled on the falling edge, half a period from a locked divider edge and from the window's
  // update at the later detector pulse
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_sync   <= '0;
      window_meta <= '0;
      window_sync <= '0;
    end else begin
      gray_meta   <= gray;
      gray_sync   <= gray_meta;
      window_meta <= {lock_window_wide, lock_window};
      window_sync <= window_meta;
    end
  end

  always_comb begin
    divider_count[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
      divider_count[bit_index] = divider_count[bit_index+1] ^ gray_sync[bit_index];
  end

  // COUNT ARITHMETIC
  // one divider edge a reference cycle at lock; any other number is a slip
  assign in_window        = window_sync[0];
  assign in_wide          = window_sync[1];
  assign edges            = divider_count - previous_count;
  assign slip             = edges != COUNT_BITS'(1);
  assign sum              = WIDE'(accumulated) + $signed({{(WIDE - COUNT_BITS){1'b0}}, edges}) - WIDE'(1);
  assign accumulated_next = (sum > HIGHEST) ? HIGHEST : (sum < LOWEST) ? LOWEST : sum;
  assign drift            = accumulated_next - WIDE'(reference);
  assign drifted          = (drift >= WIDE'(LOSS_COUNT)) || (drift <= -WIDE'(LOSS_COUNT));

  // LOCK, LOSS AND TIMEOUT
  // locked's next value as one term, so that the hold can fall at the edge where locked rises
  always_comb begin
    locked_next = locked;
    if (!track) begin
      locked_next = 1'b0;
    end else begin
      if (running) begin
        if (!locked && !slip && in_window && run == RUN_BITS'(LOCK_IN_CYCLES - 1))
          locked_next = 1'b1;
        if (locked && !in_wide && outside == OUT_BITS'(LOCK_OUT_CYCLES - 1))
          locked_next = 1'b0;
        if (was_locked && drifted)
          locked_next = 1'b0;
      end
      if (still == STILL_BITS'(FEEDBACK_STILL_CYCLES - 1) && divider_count == previous_count)
        locked_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      locked <= 1'b0;
    else
      locked <= locked_next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_count <= '0;
      running        <= 1'b0;
      settle         <= '0;
      was_locked     <= 1'b0;
      run            <= '0;
      outside        <= '0;
      capture        <= '0;
      still          <= '0;
      window_cycle   <= '0;
      locked_windows <= '0;
      accumulated    <= '0;
      reference      <= '0;
      timeout        <= 1'b0;
      loss           <= 1'b0;
      slow           <= 1'b0;
      moved          <= 1'b0;
      feedback_lost  <= 1'b0;
      proven         <= 1'b0;
    end else begin
      previous_count <= divider_count;
      timeout        <= 1'b0;
      loss           <= 1'b0;
      if (!track) begin
        running        <= 1'b0;
        settle         <= '0;
        was_locked     <= 1'b0;
        run            <= '0;
        outside        <= '0;
        capture        <= '0;
        still          <= '0;
        locked_windows <= '0;
        feedback_lost  <= 1'b0;
        proven         <= 1'b0;
      end else begin
        // FEEDBACK WATCHDOG
        // from the release: the longest gap, the release's reload on the slowest band, is 4 cycles
        if (divider_count != previous_count)
          still <= '0;
        else if (still != STILL_BITS'(FEEDBACK_STILL_CYCLES))
          still <= still + 1'b1;

        if (!running) begin
          // re-base once the synchroniser holds a count taken after release
          if (settle == SETTLE_BITS'(REBASE_CYCLES - 1)) begin
            running      <= 1'b1;
            accumulated  <= '0;
            reference    <= '0;
            window_cycle <= '0;
          end else begin
            settle <= settle + 1'b1;
          end
        end else begin
          accumulated  <= ACCUMULATOR_BITS'(accumulated_next);
          window_cycle <= window_cycle + 1'b1;

          // a run of in-window cycles with no slip; a slip or a cycle outside starts it again
          if (!in_window || slip)
            run <= '0;
          else if (run != RUN_BITS'(LOCK_IN_CYCLES))
            run <= run + 1'b1;

          if (!locked) begin
            if (!slip && in_window && run == RUN_BITS'(LOCK_IN_CYCLES - 1)) begin
              was_locked <= 1'b1;
              outside    <= '0;
              // the first lock since release sets the value that the loss rule holds to
              if (!was_locked)
                reference <= ACCUMULATOR_BITS'(accumulated_next);
            end else if (!was_locked) begin
              // first lock after release; after a drop the count alone judges
              if (capture == CAPTURE_BITS'(LOCK_CAPTURE_CYCLES - 1)) begin
                timeout <= 1'b1;
                slow    <= accumulated_next < 0;
                moved   <= accumulated_next != 0;
              end
              if (capture != CAPTURE_BITS'(LOCK_CAPTURE_CYCLES))
                capture <= capture + 1'b1;
            end
          end else begin
            if (in_wide)
              outside <= '0;
            else if (outside != OUT_BITS'(LOCK_OUT_CYCLES))
              outside <= outside + 1'b1;
          end

          if (was_locked && drifted) begin
            // from the value at lock, in one cycle or over many; the new value holds from here, for
            // a loop left closed after cal_fail
            loss      <= 1'b1;
            reference <= ACCUMULATOR_BITS'(accumulated_next);
          end

          if (!locked)
            locked_windows <= '0;
          else if (window_cycle == WINDOW_BITS'(LOCK_WINDOW_CYCLES - 1) && !proven) begin
            locked_windows <= locked_windows + 1'b1;
            proven         <= locked_windows == PROVEN_BITS'(RETRY_CLEAR_WINDOWS - 1);
          end
        end

        if (still == STILL_BITS'(FEEDBACK_STILL_CYCLES - 1) && divider_count == previous_count) begin
          feedback_lost <= 1'b1;
        end
      end
    end
  end

endmodule
