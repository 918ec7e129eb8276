// Generated from lomswallowpll/registers.py by lomswallowpll/logic_package.py; do not edit.
package pll_controller_pkg;

  localparam int SEARCH_EDGES = 32;
  localparam int SEARCH_COARSE_DECISIONS = 4;
  localparam int SEARCH_COARSE_EDGES = 10;
  localparam int SEARCH_NEAREST_EDGES = 16;
  localparam int LOCK_WINDOW_CYCLES = 64;
  localparam int LOSS_COUNT = 2;
  localparam int RETRIES = 2;
  localparam int PRESET_CYCLES = 5;
  localparam int BIAS_WAIT_CYCLES = 25;
  localparam int REBASE_CYCLES = 2;
  localparam int RETRY_CLEAR_WINDOWS = 64;
  localparam int DEFAULT_DIVISOR = 16;
  localparam int RESET_BAND = 32;
  localparam int LOCK_IN_CYCLES = 24;
  localparam int LOCK_OUT_CYCLES = 4;
  localparam int LOCK_CAPTURE_CYCLES = 256;
  localparam int REFERENCE_STILL_EDGES = 4;
  localparam int FEEDBACK_STILL_CYCLES = 8;
  localparam int HOLD_LATENCY_CYCLES = 3;
  localparam int HOLD_TIMEOUT_CYCLES = 8;
  localparam int WAKE_WAIT_CYCLES = 25;
  localparam int DIVISOR_LOW = 16;
  localparam int DIVISOR_HIGH = 24;
  localparam int DIVISOR_COUNT = 9;

  function automatic logic [5:0] pump_default(input logic [3:0] index);
    case (index)
      4'd0: pump_default = 6'd18;  // N = 16
      4'd1: pump_default = 6'd18;  // N = 17
      4'd2: pump_default = 6'd18;  // N = 18
      4'd3: pump_default = 6'd18;  // N = 19
      4'd4: pump_default = 6'd18;  // N = 20
      4'd5: pump_default = 6'd18;  // N = 21
      4'd6: pump_default = 6'd18;  // N = 22
      4'd7: pump_default = 6'd18;  // N = 23
      4'd8: pump_default = 6'd18;  // N = 24
      default: pump_default = 6'd0;
    endcase
  endfunction

endpackage
