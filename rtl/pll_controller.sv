// PLL controller: start-up, band search, lock detection, watchdogs, modes and registers.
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
  output logic       cal_fail,
  output logic [1:0] post,            // post-divider ratio code
  output logic       bypass,          // clk_out carries the reference
  output logic       hold,            // clk_out held low; high in reset
  output logic       pd,              // power-down of every block
  input  logic       held             // post-divider: no ring clock reaches clk_out, asynchronous
);

  localparam int COUNT_BITS = 8;
  localparam int REFERENCE_BITS = 3;
  localparam int LONGEST_WAIT = (BIAS_WAIT_CYCLES > WAKE_WAIT_CYCLES) ? BIAS_WAIT_CYCLES : WAKE_WAIT_CYCLES;
  localparam int WAIT_BITS = $clog2(LONGEST_WAIT + PRESET_CYCLES + 1);
  localparam int AGE_BITS = $clog2(HOLD_TIMEOUT_CYCLES + 1);
  localparam int RETRY_BITS = $clog2(RETRIES + 1);
  localparam logic [3:0] LAST_INDEX = 4'(DIVISOR_COUNT - 1);

  typedef enum logic [3:0] {
    IDLE,
    BIAS_WAIT,
    SEARCH,
    PRESET,
    TRACK,
    HOLD,          // waiting for held before a deferred step
    POWER_ENTRY,   // waiting for held before pd
    POWERED_DOWN,
    WAKE           // bias start-up after pd
  } state_t;

  // steps that change band, pump code, M, A or preset, deferred until held
  typedef enum logic [2:0] {
    STEP_SEARCH,     // search at the active N
    STEP_NEIGHBOUR,  // retry on the neighbour band
    STEP_DIVISOR,    // N change from the stored band
    STEP_CALIBRATE,  // calibrate-all from the first N
    STEP_RELEASE,
    STEP_NEXT,       // calibrate-all: search at the next N
    STEP_LAST,       // calibrate-all done: N change from the fresh band
    STEP_IDLE        // enable cleared
  } step_t;

  state_t                     state;
  step_t                      deferred;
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
  logic                       search_nearest;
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

  logic                       hold_enable;    // register: hold while locked is low
  logic                       power_down;     // register
  logic                       monitor_locked_next;
  logic                       powering;       // power-down entry, power-down or wake
  logic                       track_acts;     // TRACK leaves at this edge
  logic                       leaving;
  logic                       hold_next;
  logic                       hold_force_n;
  logic                       held_meta;
  logic                       held_sync;
  logic [AGE_BITS-1:0]        hold_age;       // edges since hold rose
  logic                       held_ok;        // change allowed under the hold
  logic                       go;             // change allowed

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
  // the watchdogs are armed while the loop is released: preset is low only in TRACK, and high
  // in power-down and the wake wait
  pll_divider_counter #(.COUNT_BITS(COUNT_BITS), .REFERENCE_BITS(REFERENCE_BITS)) divider_counter (
    .div_out         (div_out),
    .rst_n           (reset_n),
    .search_clear    (search_clear),
    .coarse          (search_coarse),
    .nearest         (search_nearest),
    .reference_gray  (reference_gray),
    .watch           (~preset),
    .stopped         (pd),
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
    .nearest     (search_nearest),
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
    .locked_next      (monitor_locked_next),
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
    .post              (post),
    .bypass            (bypass),
    .hold_enable       (hold_enable),
    .power_down        (power_down),
    .divisor_index     (divisor_index),
    .divisor_request   (divisor_request),
    .calibrate_request (calibrate_request),
    .refused           (refused),
    .band_table        (band_table),
    .pump_table        (pump_table)
  );

  // HOLD
  // Raised at the edge at which TRACK is left or locked falls, lowered at the edge at which
  // locked rises; a flop, so that it cannot glitch into the post-divider. A reference loss sets it
  // at once, with no clock: the set and D agree whenever the set can end.
  assign powering   = state == POWER_ENTRY || state == POWERED_DOWN || state == WAKE;
  assign track_acts = calibrate_pending || calibrate_request || divisor_pending || divisor_request || lost_sync
                      || (!cal_fail && (timeout || loss || feedback_lost)
                          && (from_stored || retries != RETRY_BITS'(RETRIES)));
  assign leaving      = state == TRACK && (!enable || power_down || track_acts);
  assign hold_next    = power_down || powering || (hold_enable && !(monitor_locked_next && !leaving));
  assign hold_force_n = reset_n & ~(reference_lost & hold_enable);

  always_ff @(posedge clk or negedge hold_force_n) begin
    if (!hold_force_n)
      hold <= 1'b1;
    else
      hold <= hold_next;
  end

  // HELD SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      held_meta <= 1'b0;
      held_sync <= 1'b0;
      hold_age  <= '0;
    end else begin
      held_meta <= held;
      held_sync <= held_meta;
      if (!hold)
        hold_age <= '0;
      else if (hold_age != AGE_BITS'(HOLD_TIMEOUT_CYCLES - 1))
        hold_age <= hold_age + 1'b1;
    end
  end

  // held_sync counts from the second edge after hold rose, when both flops hold samples taken
  // under it; a stopped ring never turns its enables off, hence the time-out
  assign held_ok = hold && ((held_sync && hold_age >= AGE_BITS'(HOLD_LATENCY_CYCLES - 1))
                            || hold_age == AGE_BITS'(HOLD_TIMEOUT_CYCLES - 1));
  assign go      = !(hold_enable || power_down || powering) || held_ok;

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
  // With the hold bit set (and in power-down), every step that changes band, pump code, M, A or
  // preset waits for go: held through two flops, or the hold's time-out. A step due in TRACK, or
  // at the end of a search, that cannot go at once is deferred through HOLD.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state             <= IDLE;
      deferred          <= STEP_IDLE;
      active            <= 4'(DEFAULT_DIVISOR - DIVISOR_LOW);
      m                 <= 3'(DEFAULT_DIVISOR / 4);
      a                 <= 2'(DEFAULT_DIVISOR % 4);
      icp               <= pump_default(4'(DEFAULT_DIVISOR - DIVISOR_LOW));
      hold_band         <= 6'(RESET_BAND);
      preset            <= 1'b1;
      pd                <= 1'b0;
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
      // output mux switches between equal values; an aborted search keeps its band until held
      if (search_active && !search_busy && !search_start && !search_done && enable && !power_down)
        search_active <= 1'b0;

      if (power_down) begin
        // POWER-DOWN ENTRY
        // locked falls as TRACK is left; the search stops on its band; a calibrate-all resumes
        // after the wake
        search_abort <= 1'b1;
        if (calibrating) begin
          calibrating       <= 1'b0;
          calibrate_pending <= 1'b1;
        end
        if (state != POWERED_DOWN) begin
          if (held_ok) begin
            pd            <= 1'b1;
            preset        <= 1'b1;
            search_active <= 1'b0;
            state         <= POWERED_DOWN;
          end else begin
            state <= POWER_ENTRY;
          end
        end
      end else if (!enable) begin
        search_abort <= 1'b1;
        if (go) begin
          idle();
        end else begin
          deferred <= STEP_IDLE;
          state    <= HOLD;
        end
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
            end else if (go) begin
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
                step_or_defer(STEP_RELEASE);
              end else if (active != LAST_INDEX) begin
                step_or_defer(STEP_NEXT);
              end else if (go) begin
                calibrating     <= 1'b0;
                divisor_pending <= 1'b0;
                // the last band is stored at this edge, so it comes from the search
                change_divisor(divisor_index, (active == divisor_index) ? {1'b1, search_band} : stored_entry,
                               1'b1);
              end else begin
                deferred <= STEP_LAST;
                state    <= HOLD;
              end
            end
          end

          // filter at vmid; M and A changed at least a period before the release
          PRESET: begin
            if (wait_count != WAIT_BITS'(PRESET_CYCLES - 1))
              wait_count <= wait_count + 1'b1;
            else if (go)
              release_loop();
          end

          TRACK: begin
            if (calibrate_pending || calibrate_request) begin
              step_or_defer(STEP_CALIBRATE);
            end else if (divisor_pending || divisor_request) begin
              step_or_defer(STEP_DIVISOR);
            end else if (lost_sync) begin
              // the reference stopped: the ring fell to its band's floor, so search again; not a
              // retry, since the loop did not fail
              step_or_defer(STEP_SEARCH);
            end else if (!cal_fail) begin
              if (proven)
                retries <= '0;
              if (timeout || loss || feedback_lost) begin
                if (from_stored) begin
                  // the stored band may be stale: search before anything counts
                  from_stored <= 1'b0;
                  step_or_defer(STEP_SEARCH);
                end else if (retries == RETRY_BITS'(RETRIES)) begin
                  cal_fail <= 1'b1;
                end else if (timeout && moved) begin
                  retries <= retries + 1'b1;
                  step_or_defer(STEP_NEIGHBOUR);
                end else begin
                  retries <= retries + 1'b1;
                  step_or_defer(STEP_SEARCH);
                end
              end
            end
          end

          HOLD: begin
            if (go)
              take_step(deferred);
          end

          // pd cleared before the entry ended: wake as from power-down
          POWER_ENTRY: begin
            wait_count <= '0;
            state      <= WAKE;
          end

          POWERED_DOWN: begin
            pd         <= 1'b0;
            wait_count <= '0;
            state      <= WAKE;
          end

          // bias start-up from pd, then as an N change; the watchdogs stay unarmed, since preset
          // is high and TRACK not reached
          WAKE: begin
            if (wait_count != WAIT_BITS'(WAKE_WAIT_CYCLES - 1)) begin
              wait_count <= wait_count + 1'b1;
            end else if (go) begin
              if (calibrate_pending)
                take_step(STEP_CALIBRATE);
              else
                take_step(STEP_DIVISOR);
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

  // reset's state with the registers kept
  task automatic idle();
    state         <= IDLE;
    preset        <= 1'b1;
    pd            <= 1'b0;
    search_active <= 1'b0;
    calibrating   <= 1'b0;
  endtask

  task automatic take_step(input step_t step);
    case (step)
      STEP_SEARCH:
        begin_search(active);
      STEP_NEIGHBOUR: begin
        hold_band  <= neighbour;
        preset     <= 1'b1;
        wait_count <= '0;
        state      <= PRESET;
      end
      STEP_DIVISOR: begin
        divisor_pending <= 1'b0;
        change_divisor(divisor_index, stored_entry, 1'b0);
      end
      STEP_CALIBRATE: begin
        calibrate_pending <= 1'b0;
        calibrating       <= 1'b1;
        cal_fail          <= 1'b0;
        begin_search(4'd0);
      end
      STEP_RELEASE:
        release_loop();
      STEP_NEXT:
        begin_search(active + 1'b1);
      STEP_LAST: begin
        calibrating     <= 1'b0;
        divisor_pending <= 1'b0;
        change_divisor(divisor_index, stored_entry, 1'b1);
      end
      default:
        idle();
    endcase
  endtask

  task automatic step_or_defer(input step_t step);
    if (go) begin
      take_step(step);
    end else begin
      deferred <= step;
      state    <= HOLD;
    end
  endtask

endmodule
