// Lock detector on the divider-minus-reference edge count, accumulated over windows.
module pll_lock_monitor
  import pll_controller_pkg::*;
#(
  parameter int COUNT_BITS = 8,
  parameter int ACCUMULATOR_BITS = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [COUNT_BITS-1:0] gray,     // divider domain
  input  logic                  track,    // loop released; low re-bases everything
  output logic                  captured,
  output logic                  locked,
  output logic                  timeout,  // one cycle
  output logic                  loss,     // one cycle
  output logic                  slow,     // sign of the last window that moved
  output logic                  proven    // locked for RETRY_CLEAR_WINDOWS windows
);

  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW_CYCLES);
  localparam int SETTLE_BITS = $clog2(REBASE_CYCLES + 1);
  localparam int SPAN_BITS = $clog2(QUIET_WINDOWS + CAPTURE_WINDOWS + 2);
  localparam int PROVEN_BITS = $clog2(RETRY_CLEAR_WINDOWS + 1);
  localparam int WIDE = ACCUMULATOR_BITS + 2;
  localparam logic signed [WIDE-1:0] HIGHEST = WIDE'(2 ** (ACCUMULATOR_BITS - 1) - 1);
  localparam logic signed [WIDE-1:0] LOWEST = -HIGHEST;

  logic [COUNT_BITS-1:0]             gray_meta;
  logic [COUNT_BITS-1:0]             gray_sync;
  logic [COUNT_BITS-1:0]             divider_count;
  logic                              running;
  logic [SETTLE_BITS-1:0]            settle;
  logic [WINDOW_BITS-1:0]            window_cycle;
  logic [COUNT_BITS-1:0]             window_base;
  logic signed [ACCUMULATOR_BITS-1:0] accumulated;
  logic signed [ACCUMULATOR_BITS-1:0] reference;
  logic [SPAN_BITS-1:0]              quiet;
  logic [SPAN_BITS-1:0]              windows;
  logic [PROVEN_BITS-1:0]            locked_windows;

  logic [COUNT_BITS-1:0]             window_edges;
  logic signed [WIDE-1:0]            window_delta;
  logic signed [WIDE-1:0]            sum;
  logic signed [WIDE-1:0]            accumulated_next;
  logic signed [WIDE-1:0]            drift;
  logic                              moved;
  logic [SPAN_BITS-1:0]              quiet_next;
  logic [SPAN_BITS-1:0]              windows_next;
  logic                              window_end;

  // GRAY SYNCHRONISER
  // sampled on the falling edge, half a period from a locked divider edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    divider_count[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
      divider_count[bit_index] = divider_count[bit_index+1] ^ gray_sync[bit_index];
  end

  // WINDOW ARITHMETIC
  assign window_end   = running && (window_cycle == WINDOW_BITS'(LOCK_WINDOW_CYCLES - 1));
  assign window_edges = divider_count - window_base;
  assign window_delta = $signed({{(WIDE - COUNT_BITS){1'b0}}, window_edges}) - WIDE'(LOCK_WINDOW_CYCLES);
  assign sum          = WIDE'(accumulated) + window_delta;
  assign accumulated_next = (sum > HIGHEST) ? HIGHEST : (sum < LOWEST) ? LOWEST : sum;
  assign drift        = accumulated_next - WIDE'(reference);
  assign moved        = (drift >= WIDE'(LOSS_COUNT)) || (drift <= -WIDE'(LOSS_COUNT));
  assign quiet_next   = (window_delta != 0) ? '0 : (&quiet) ? quiet : quiet + 1'b1;
  assign windows_next = (&windows) ? windows : windows + 1'b1;

  // CAPTURE, LOCK AND LOSS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running        <= 1'b0;
      settle         <= '0;
      window_cycle   <= '0;
      window_base    <= '0;
      accumulated    <= '0;
      reference      <= '0;
      quiet          <= '0;
      windows        <= '0;
      locked_windows <= '0;
      captured       <= 1'b0;
      locked         <= 1'b0;
      timeout        <= 1'b0;
      loss           <= 1'b0;
      slow           <= 1'b0;
      proven         <= 1'b0;
    end else if (!track) begin
      running        <= 1'b0;
      settle         <= '0;
      locked_windows <= '0;
      captured       <= 1'b0;
      locked         <= 1'b0;
      timeout        <= 1'b0;
      loss           <= 1'b0;
      proven         <= 1'b0;
    end else begin
      timeout <= 1'b0;
      loss    <= 1'b0;
      if (!running) begin
        // re-base once the synchroniser holds a count taken after release
        if (settle == SETTLE_BITS'(REBASE_CYCLES - 1)) begin
          running      <= 1'b1;
          window_base  <= divider_count;
          window_cycle <= '0;
          accumulated  <= '0;
          reference    <= '0;
          quiet        <= '0;
          windows      <= '0;
        end else begin
          settle <= settle + 1'b1;
        end
      end else begin
        window_cycle <= window_cycle + 1'b1;
        if (window_end) begin
          window_base <= divider_count;
          accumulated <= ACCUMULATOR_BITS'(accumulated_next);
          quiet       <= quiet_next;
          windows     <= windows_next;
          if (window_delta != 0)
            slow <= window_delta < 0;
          if (!captured) begin
            if (quiet_next >= SPAN_BITS'(CAPTURE_QUIET_WINDOWS)) begin
              captured  <= 1'b1;
              reference <= ACCUMULATOR_BITS'(accumulated_next);
            end else if (windows_next == SPAN_BITS'(CAPTURE_WINDOWS)) begin
              timeout <= 1'b1;
            end
          end else if (moved) begin
            // from the value at capture or lock, in one window or over many
            loss     <= 1'b1;
            captured <= 1'b0;
            locked   <= 1'b0;
          end else if (!locked && quiet_next >= SPAN_BITS'(QUIET_WINDOWS)) begin
            locked    <= 1'b1;
            reference <= ACCUMULATOR_BITS'(accumulated_next);
          end
          if (locked && !proven) begin
            locked_windows <= locked_windows + 1'b1;
            proven         <= locked_windows == PROVEN_BITS'(RETRY_CLEAR_WINDOWS - 1);
          end
        end
      end
    end
  end

endmodule
