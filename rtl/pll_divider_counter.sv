// Counters clocked by the divider output: Gray edge count, search flag and reference watchdog.
module pll_divider_counter
  import pll_controller_pkg::*;
#(
  parameter int COUNT_BITS = 8,
  parameter int REFERENCE_BITS = 3
) (
  input  logic                      div_out,
  input  logic                      rst_n,
  input  logic                      search_clear,     // half a reference period from the load
  input  logic                      coarse,           // reference domain; changes only inside the clear
  input  logic                      nearest,          // reference domain; changes only inside the clear
  input  logic [REFERENCE_BITS-1:0] reference_gray,   // reference domain, falling edge
  input  logic                      watch,            // reference domain: loop released
  input  logic                      stopped,          // reference domain: pd, the divider stopped
  output logic [COUNT_BITS-1:0]     gray,
  output logic                      search_flag,
  output logic                      reference_still   // REFERENCE_STILL_EDGES edges with no reference edge
);

  localparam int SEARCH_BITS = $clog2(SEARCH_EDGES + 1);
  localparam int STILL_BITS = $clog2(REFERENCE_STILL_EDGES + 1);

  logic [COUNT_BITS-1:0]     count;
  logic [COUNT_BITS-1:0]     count_next;
  logic [SEARCH_BITS-1:0]    search_count;
  logic [SEARCH_BITS-1:0]    search_last;
  logic                      search_reset_n;
  logic [REFERENCE_BITS-1:0] reference_meta;
  logic [REFERENCE_BITS-1:0] reference_sync;
  logic [REFERENCE_BITS-1:0] reference_last;
  logic                      watch_meta;
  logic                      watch_sync;
  logic [STILL_BITS-1:0]     still_edges;
  logic                      watch_reset_n;

  // GRAY COUNT
  assign count_next = count + 1'b1;

  always_ff @(posedge div_out or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // SEARCH FLAG
  // The clear is released half a reference period after the load. A ring more than twice
  // fast can put its first edge inside that half period; the edge is lost and the flag, set at
  // the next one, still reads fast. coarse changes at the load, while the clear holds the count.
  assign search_reset_n = rst_n & ~search_clear;
  assign search_last    = coarse  ? SEARCH_BITS'(SEARCH_COARSE_EDGES - 1) :
                          nearest ? SEARCH_BITS'(SEARCH_NEAREST_EDGES - 1) : SEARCH_BITS'(SEARCH_EDGES - 1);

  always_ff @(posedge div_out or negedge search_reset_n) begin
    if (!search_reset_n) begin
      search_count <= '0;
      search_flag  <= 1'b0;
    end else if (!search_flag) begin
      search_count <= search_count + 1'b1;
      search_flag  <= (search_count == search_last);
    end
  end

  // REFERENCE WATCHDOG
  // The reference's Gray count advances on its falling edge, half a period from a locked divider
  // edge. Three bits alias only below 250 MHz / 8; four still edges need a divider over 1 GHz to
  // happen with the reference running. Cleared by pd, since div_out stops there and would leave
  // the arming as it was until the wake.
  assign watch_reset_n = rst_n & ~stopped;

  always_ff @(posedge div_out or negedge watch_reset_n) begin
    if (!watch_reset_n) begin
      reference_meta  <= '0;
      reference_sync  <= '0;
      reference_last  <= '0;
      watch_meta      <= 1'b0;
      watch_sync      <= 1'b0;
      still_edges     <= '0;
      reference_still <= 1'b0;
    end else begin
      reference_meta <= reference_gray;
      reference_sync <= reference_meta;
      reference_last <= reference_sync;
      watch_meta     <= watch;
      watch_sync     <= watch_meta;
      if (!watch_sync || reference_sync != reference_last) begin
        still_edges     <= '0;
        reference_still <= 1'b0;
      end else if (still_edges != STILL_BITS'(REFERENCE_STILL_EDGES)) begin
        still_edges     <= still_edges + 1'b1;
        reference_still <= still_edges == STILL_BITS'(REFERENCE_STILL_EDGES - 1);
      end
    end
  end

endmodule
