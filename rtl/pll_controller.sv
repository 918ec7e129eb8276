// PLL controller: start-up, band search, lock detection, watchdogs and registers.
module pll_controller
  import pll_controller_pkg::*;
(
  input  logic       clk,             // reference, 250 MHz
  input  logic       rst_n,
  input  logic       div_out,         // divider output, asynchronous to clk
  input  logic       lock_window,     // detector: last phase error inside +-W, asynchronous
  input  logic       lock_window_wide, // detector: inside +-2W, asynchronous
  input  logic       reg_write,
  input  logic [5:0] reg_address,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,
  output logic [5:0] band,
  output logic [5:0] icp,
  output logic [2:0] m,
  output logic [1:0] a,
  output logic       preset,
  output logic       div_load,
  output logic       locked,
  output logic       cal_fail
);

  localparam int COUNT_BITS = 8;
  localparam int REFERENCE_BITS = 3;
  localparam int WAIT_BITS = $clog2(BIAS_WAIT_CYCLES + PRESET_CYCLES + 1);
  localparam int RETRY_BITS = $clog2(RETRIES + 1);
  localparam logic [3:0] LAST_INDEX = 4'(DIVISOR_COUNT - 1);

  typedef enum logic [2:0] {
    IDLE,
    BIAS_WAIT,
    SEARCH,
    PRESET,
    TRACK
  } state_t;

  state_t                     state;
  logic [1:0]                 reset_sync;
  logic                       reset_n;        // asserted with rst_n, released on clk
  logic [COUNT_BITS-1:0]      gray;
  logic                       search_flag;
  logic                       search_start;
  logic                       search_abort;
  logic [5:0]                 search_band;
  logic                       search_load;
  logic                       search_clear;   // search_load up to the next falling edge
  logic                       load_seen;      // search_load at the falling edge
  logic                       search_coarse;
  logic                       search_busy;
  logic                       search_done;
  logic                       search_active;  // band comes from the search
  logic                       monitor_reset_n;
  logic                       monitor_locked;
  logic                       timeout;
  logic                       loss;
  logic                       slow;
  logic                       moved;
  logic                       feedback_lost;
  logic                       proven;
  logic [REFERENCE_BITS-1:0]  reference_count;
  logic [REFERENCE_BITS-1:0]  reference_gray;
  logic                       reference_still;  // divider domain
  logic                       still_meta;
  logic                       still_sync;
  logic                       reference_lost;   // set asynchronously, released on clk
  logic                       reference_release;
  logic                       lost_meta;
  logic                       lost_sync;
  logic                       reference_flag;   // status: held until locked again
  logic                       feedback_flag;
  logic                       enable;
  logic [3:0]                 divisor_index;
  logic                       divisor_request;
  logic                       calibrate_request;
  logic                       refused;
  logic [DIVISOR_COUNT*7-1:0] band_table;
  logic [DIVISOR_COUNT*6-1:0] pump_table;
  logic [7:0]                 status;
  logic                       store;

  logic [3:0]                 active;         // N - 16 on m and a
  logic [5:0]                 hold_band;
  logic                       release_load;
  logic [WAIT_BITS-1:0]       wait_count;
  logic                       calibrating;
  logic                       calibrate_pending;
  logic                       divisor_pending;
  logic                       from_stored;    // released from a stored band
  logic [RETRY_BITS-1:0]      retries;
  logic [6:0]                 stored_entry;
  logic [5:0]                 neighbour;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // SEARCH CLEAR
  // The first divider edge after a reload lands near the next reference edge, so the search
  // count's clear must end well before it: it ends at the falling edge after the load. The two
  // flops change on opposite edges, so the AND cannot glitch.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      load_seen <= 1'b0;
    else
      load_seen <= search_load;
  end

  assign search_clear = search_load & ~load_seen;

  // REFERENCE COUNT
  // on the falling edge, so that the divider domain samples it half a period from a locked edge
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      reference_count <= '0;
      reference_gray  <= '0;
    end else begin
      reference_count <= reference_count + 1'b1;
      reference_gray  <= (reference_count + 1'b1) ^ ((reference_count + 1'b1) >> 1);
    end
  end

  // REFERENCE LOSS
  // Set asynchronously from the divider domain, since clk has stopped. The set holds until the
  // divider domain sees the reference again, and the release waits for that through two flops,
  // so the set never ends while D differs from Q. The lock monitor is cleared while it is high.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      still_meta <= 1'b0;
      still_sync <= 1'b0;
      lost_meta  <= 1'b0;
      lost_sync  <= 1'b0;
    end else begin
      still_meta <= reference_still;
      still_sync <= still_meta;
      lost_meta  <= reference_lost;
      lost_sync  <= lost_meta;
    end
  end

  // released once the search that it starts runs
  assign reference_release = search_busy & ~still_sync;

  // one asynchronous load only: reset clears it at the next edge, and the reset clears
  // reference_still at once
  always_ff @(posedge clk or posedge reference_still) begin
    if (reference_still)
      reference_lost <= 1'b1;
    else
      reference_lost <= reset_n & reference_lost & ~reference_release;
  end

  assign monitor_reset_n = reset_n & ~reference_lost;

  // BLOCKS
  // the watchdogs are armed while the loop is released: preset is low only in TRACK
  pll_divider_counter #(.COUNT_BITS(COUNT_BITS), .REFERENCE_BITS(REFERENCE_BITS)) divider_counter (
    .div_out         (div_out),
    .rst_n           (reset_n),
    .search_clear    (search_clear),
    .coarse          (search_coarse),
    .reference_gray  (reference_gray),
    .watch           (~preset),
    .gray            (gray),
    .search_flag     (search_flag),
    .reference_still (reference_still)
  );

  pll_band_search band_search (
    .clk         (clk),
    .rst_n       (reset_n),
    .start       (search_start),
    .abort       (search_abort),
    .search_flag (search_flag),
    .band        (search_band),
    .load        (search_load),
    .coarse      (search_coarse),
    .busy        (search_busy),
    .done        (search_done)
  );

  pll_lock_monitor #(.COUNT_BITS(COUNT_BITS)) lock_monitor (
    .clk              (clk),
    .rst_n            (monitor_reset_n),
    .gray             (gray),
    .lock_window      (lock_window),
    .lock_window_wide (lock_window_wide),
    .track            (state == TRACK),
    .locked           (monitor_locked),
    .timeout          (timeout),
    .loss             (loss),
    .slow             (slow),
    .moved            (moved),
    .feedback_lost    (feedback_lost),
    .proven           (proven)
  );

  pll_registers registers (
    .clk               (clk),
    .rst_n             (reset_n),
    .reg_write         (reg_write),
    .reg_address       (reg_address),
    .reg_write_data    (reg_write_data),
    .reg_read_data     (reg_read_data),
    .status            (status),
    .store             (store),
    .store_index       (active),
    .store_band        (search_band),
    .enable            (enable),
    .divisor_index     (divisor_index),
    .divisor_request   (divisor_request),
    .calibrate_request (calibrate_request),
    .refused           (refused),
    .band_table        (band_table),
    .pump_table        (pump_table)
  );

  // OUTPUTS
  // both loads are registered, never high together and never change at the same edge
  assign band     = search_active ? search_band : hold_band;
  assign div_load = search_load | release_load;
  assign locked   = monitor_locked;  // cleared at once by a reference loss
  assign store    = search_done && search_active;
  assign status   = {feedback_flag, reference_flag, search_busy, calibrating | calibrate_pending, 1'b0,
                     state != TRACK && state != IDLE, cal_fail, locked};

  assign stored_entry = band_table[divisor_index*7 +: 7];
  // the ring is slow when the count fell behind, so the neighbour is the faster band
  assign neighbour = slow ? ((hold_band == 6'd0) ? hold_band : hold_band - 1'b1)
                          : ((hold_band == 6'd63) ? hold_band : hold_band + 1'b1);

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state             <= IDLE;
      active            <= 4'(DEFAULT_DIVISOR - DIVISOR_LOW);
      m                 <= 3'(DEFAULT_DIVISOR / 4);
      a                 <= 2'(DEFAULT_DIVISOR % 4);
      icp               <= pump_default(4'(DEFAULT_DIVISOR - DIVISOR_LOW));
      hold_band         <= 6'(RESET_BAND);
      preset            <= 1'b1;
      release_load      <= 1'b0;
      wait_count        <= '0;
      search_start      <= 1'b0;
      search_abort      <= 1'b0;
      search_active     <= 1'b0;
      calibrating       <= 1'b0;
      calibrate_pending <= 1'b0;
      divisor_pending   <= 1'b0;
      from_stored       <= 1'b0;
      retries           <= '0;
      cal_fail          <= 1'b0;
      reference_flag    <= 1'b0;
      feedback_flag     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      release_load <= 1'b0;
      if (calibrate_request)
        calibrate_pending <= 1'b1;
      if (divisor_request)
        divisor_pending <= 1'b1;
      // status of the last loss: held through the search it starts, until locked again
      if (monitor_locked)
        reference_flag <= 1'b0;
      else if (lost_sync)
        reference_flag <= 1'b1;
      if (monitor_locked)
        feedback_flag <= 1'b0;
      else if (feedback_lost)
        feedback_flag <= 1'b1;
      // hand band over from the search a cycle after hold_band takes its result, so that the
      // output mux switches between equal values
      if (search_active && !search_busy && !search_start && !search_done)
        search_active <= 1'b0;

      if (!enable) begin
        state         <= IDLE;
        preset        <= 1'b1;
        search_abort  <= 1'b1;
        search_active <= 1'b0;
        calibrating   <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state      <= BIAS_WAIT;
            wait_count <= '0;
          end

          // bias start-up; preset also bypasses the ring's bias filter
          BIAS_WAIT: begin
            if (wait_count != WAIT_BITS'(BIAS_WAIT_CYCLES - 1)) begin
              wait_count <= wait_count + 1'b1;
            end else begin
              retries  <= '0;
              cal_fail <= 1'b0;
              if (calibrate_pending || calibrate_request) begin
                calibrate_pending <= 1'b0;
                calibrating       <= 1'b1;
                begin_search(4'd0);
              end else begin
                divisor_pending <= 1'b0;
                begin_search(divisor_index);
              end
            end
          end

          SEARCH: begin
            if (search_done) begin
              hold_band <= search_band;
              if (!calibrating) begin
                release_loop();
              end else if (active != LAST_INDEX) begin
                begin_search(active + 1'b1);
              end else begin
                calibrating     <= 1'b0;
                divisor_pending <= 1'b0;
                // the last band is stored at this edge, so it comes from the search
                change_divisor(divisor_index, (active == divisor_index) ? {1'b1, search_band} : stored_entry,
                               1'b1);
              end
            end
          end

          // filter at vmid; M and A changed at least a period before the release
          PRESET: begin
            if (wait_count != WAIT_BITS'(PRESET_CYCLES - 1))
              wait_count <= wait_count + 1'b1;
            else
              release_loop();
          end

          TRACK: begin
            if (calibrate_pending || calibrate_request) begin
              calibrate_pending <= 1'b0;
              calibrating       <= 1'b1;
              cal_fail          <= 1'b0;
              begin_search(4'd0);
            end else if (divisor_pending || divisor_request) begin
              divisor_pending <= 1'b0;
              change_divisor(divisor_index, stored_entry, 1'b0);
            end else if (lost_sync) begin
              // the reference stopped: the ring fell to its band's floor, so search again; not a
              // retry, since the loop did not fail
              begin_search(active);
            end else if (!cal_fail) begin
              if (proven)
                retries <= '0;
              if (timeout || loss || feedback_lost) begin
                if (from_stored) begin
                  // the stored band may be stale: search before anything counts
                  from_stored <= 1'b0;
                  begin_search(active);
                end else if (retries == RETRY_BITS'(RETRIES)) begin
                  cal_fail <= 1'b1;
                end else if (timeout && moved) begin
                  retries    <= retries + 1'b1;
                  hold_band  <= neighbour;
                  preset     <= 1'b1;
                  wait_count <= '0;
                  state      <= PRESET;
                end else begin
                  retries <= retries + 1'b1;
                  begin_search(active);
                end
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // SEQUENCER STEPS
  task automatic begin_search(input logic [3:0] index);
    active        <= index;
    m             <= 3'((index + 5'(DIVISOR_LOW)) >> 2);
    a             <= 2'(index + 5'(DIVISOR_LOW));
    icp           <= pump_table[index*6 +: 6];
    preset        <= 1'b1;
    search_start  <= 1'b1;
    search_active <= 1'b1;
    from_stored   <= 1'b0;
    state         <= SEARCH;
  endtask

  // entry: valid bit and band; fresh: the band was searched just now
  task automatic change_divisor(input logic [3:0] index, input logic [6:0] entry, input logic fresh);
    retries  <= '0;
    cal_fail <= 1'b0;
    if (entry[6]) begin
      active      <= index;
      m           <= 3'((index + 5'(DIVISOR_LOW)) >> 2);
      a           <= 2'(index + 5'(DIVISOR_LOW));
      icp         <= pump_table[index*6 +: 6];
      hold_band   <= entry[5:0];
      preset      <= 1'b1;
      wait_count  <= '0;
      from_stored <= !fresh;
      state       <= PRESET;
    end else begin
      begin_search(index);
    end
  endtask

  task automatic release_loop();
    preset       <= 1'b0;
    release_load <= 1'b1;
    state        <= TRACK;
  endtask

endmodule
