// Binary band search with a final nearest-band decision.
module pll_band_search
  import pll_controller_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,        // M and A must be set at or before this edge
  input  logic       abort,
  input  logic       search_flag,  // divider domain
  output logic [5:0] band,
  output logic       load,
  output logic       coarse,       // this decision counts SEARCH_COARSE_EDGES; set with its load
  output logic       nearest,      // this decision counts SEARCH_NEAREST_EDGES; set with its load
  output logic       busy,
  output logic       done          // one cycle, result on band
);

  localparam int WAIT_BITS = $clog2(SEARCH_EDGES + 2);
  localparam int LAST_SAR = 5;

  logic                 flag_meta;
  logic                 flag_sync;
  logic [5:0]           code;
  logic [5:0]           trial_bit;
  logic [2:0]           decision;
  logic [WAIT_BITS-1:0] wait_count;
  logic [WAIT_BITS-1:0] wait_last;
  logic                 alternate;
  logic [5:0]           trial;
  logic [5:0]           kept;
  logic [5:0]           next_bit;

  // FLAG SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= search_flag;
      flag_sync <= flag_meta;
    end
  end

  // DECISIONS
  // flag_sync at the (K+2)-th edge after a load holds the flag as sampled at the K-th edge; the
  // first SEARCH_COARSE_DECISIONS decisions count SEARCH_COARSE_EDGES, the nearest-band decision
  // SEARCH_NEAREST_EDGES, the rest SEARCH_EDGES
  assign trial    = code | trial_bit;
  assign kept     = flag_sync ? trial : code;
  assign next_bit = trial_bit >> 1;
  assign wait_last = coarse  ? WAIT_BITS'(SEARCH_COARSE_EDGES + 1) :
                     nearest ? WAIT_BITS'(SEARCH_NEAREST_EDGES + 1) : WAIT_BITS'(SEARCH_EDGES + 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band       <= 6'(RESET_BAND);
      load       <= 1'b0;
      coarse     <= 1'b0;
      nearest    <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      code       <= '0;
      trial_bit  <= 6'b100000;
      decision   <= '0;
      wait_count <= '0;
      alternate  <= 1'b0;
    end else begin
      load <= 1'b0;
      done <= 1'b0;
      if (abort) begin
        busy      <= 1'b0;
        alternate <= 1'b0;
      end else if (start) begin
        busy       <= 1'b1;
        code       <= '0;
        trial_bit  <= 6'b100000;
        decision   <= '0;
        band       <= 6'b100000;
        load       <= 1'b1;
        coarse     <= SEARCH_COARSE_DECISIONS > 0;
        nearest    <= 1'b0;
        wait_count <= '0;
        alternate  <= 1'b0;
      end else if (busy) begin
        // nearest-band decision: c and c + 1 on alternate reference cycles
        if (alternate)
          band <= (band == code) ? code + 1'b1 : code;
        if (wait_count != wait_last) begin
          wait_count <= wait_count + 1'b1;
        end else if (decision < 3'(LAST_SAR)) begin
          code       <= kept;
          trial_bit  <= next_bit;
          band       <= kept | next_bit;
          load       <= 1'b1;
          coarse     <= 4'(decision) + 1'b1 < 4'(SEARCH_COARSE_DECISIONS);
          wait_count <= '0;
          decision   <= decision + 1'b1;
        end else if (decision == 3'(LAST_SAR)) begin
          code <= kept;
          if (kept == 6'd63) begin
            // end code: no decision past the slowest band
            band <= kept;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            band       <= kept;
            alternate  <= 1'b1;
            load       <= 1'b1;
            coarse     <= 1'b0;
            nearest    <= 1'b1;
            wait_count <= '0;
            decision   <= decision + 1'b1;
          end
        end else begin
          // a set flag puts the target below the midpoint, nearer c + 1
          band      <= flag_sync ? code + 1'b1 : code;
          alternate <= 1'b0;
          nearest   <= 1'b0;
          busy      <= 1'b0;
          done      <= 1'b1;
        end
      end
    end
  end

endmodule
