// Counters clocked by the divider output: Gray edge count and the search flag.
module pll_divider_counter
  import pll_controller_pkg::*;
#(
  parameter int COUNT_BITS = 8
) (
  input  logic                  div_out,
  input  logic                  rst_n,
  input  logic                  search_clear,  // half a reference period from the load
  output logic [COUNT_BITS-1:0] gray,
  output logic                  search_flag
);

  localparam int SEARCH_BITS = $clog2(SEARCH_EDGES + 1);

  logic [COUNT_BITS-1:0]  count;
  logic [COUNT_BITS-1:0]  count_next;
  logic [SEARCH_BITS-1:0] search_count;
  logic                   search_reset_n;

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
  // the next one, still reads fast.
  assign search_reset_n = rst_n & ~search_clear;

  always_ff @(posedge div_out or negedge search_reset_n) begin
    if (!search_reset_n) begin
      search_count <= '0;
      search_flag  <= 1'b0;
    end else if (!search_flag) begin
      search_count <= search_count + 1'b1;
      search_flag  <= (search_count == SEARCH_BITS'(SEARCH_EDGES - 1));
    end
  end

endmodule
