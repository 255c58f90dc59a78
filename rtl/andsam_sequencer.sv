module andsam_sequencer
  import andsam_pump_table_pkg::pump_code;
#(
  parameter int COUNT_WIDTH   = 10,
  parameter int BIAS_CYCLES   = 40,
  parameter int SETTLE_CYCLES = 16,
  parameter int STEP_WINDOW   = 32,
  parameter int FINAL_WINDOW  = 128,
  parameter int TIMEOUT       = 480,
  parameter int LOCK_MARGIN   = 1
) (
  input  logic                   ref_clock,
  input  logic                   reset_n,

  input  logic                   start,
  input  logic                   n25_select,
  input  logic                   auto_restart,
  input  logic                   manual,
  input  logic [3:0]             manual_band,
  input  logic [2:0]             manual_code,
  input  logic [15:0][2:0]       pump_table,
  input  logic [7:0]             lock_window,
  input  logic [COUNT_WIDTH-1:0] divided_count,
  input  logic                   active,
  input  logic                   ref_lost,

  output logic [3:0]             band,
  output logic [2:0]             pcode,
  output logic                   n25,
  output logic                   loops_on,
  output logic                   acquiring,
  output logic                   locked,
  output logic                   searching,
  output logic                   calibration_failed,
  output logic                   lock_lost,
  output logic                   reference_lost,
  output logic [COUNT_WIDTH-1:0] last_count
);
  localparam int SCALED_WIDTH = COUNT_WIDTH + 2;
  localparam logic [SCALED_WIDTH-1:0] FINAL_SCALED = SCALED_WIDTH'(FINAL_WINDOW);

  typedef enum logic [3:0] {
    BIAS, IDLE, SETTLE, COUNT, ACQUIRE, TRACK, LOCKED, FAILED, LOST
  } state_t;

  state_t                  state;
  logic [8:0]              timer;
  logic [1:0]              step;
  logic                    start_pending, n25_seen;
  logic                    load_pending, reacquire, manual_run;
  logic [3:0]              next_band;
  logic [COUNT_WIDTH-1:0]  window_start;

  // search record
  logic                    has_pass, has_fail;
  logic [SCALED_WIDTH-1:0] pass_scaled, fail_scaled;

  // lock windows and time-out
  logic [7:0]              window_timer, window_length, last_window;
  logic                    clean, stepped, other_up;

  logic                    closed, running, held, bias_done, begin_run, lock_loss;
  logic [3:0]              start_band;
  logic [2:0]              start_code;
  logic [COUNT_WIDTH-1:0]  window_count, search_window;
  logic                    pass, pick_low;
  logic [3:0]              step_bit, kept, trial, picked;
  logic [SCALED_WIDTH-1:0] scaled;
  logic                    window_end, count_good, window_good;
  logic                    slow, fast, step_up, step_blocked;

  assign closed    = state == ACQUIRE || state == TRACK || state == LOCKED;
  assign running   = closed || state == SETTLE || state == COUNT;
  assign searching = (state == COUNT || (state == SETTLE && !reacquire)) && !manual_run;

  // the loops on now and still on after the next edge, so that a restart from lock cannot pulse acq
  assign acquiring = closed && loops_on && !locked;

  // band and pcode may change on an edge only when hold is on before and after it
  assign held = !loops_on && !closed;

  assign start_band = manual ? manual_band : 4'd8;
  assign start_code = manual ? manual_code : pump_table[8];

  assign window_count = divided_count - window_start;

  // search step
  assign search_window = (step == 2'd3) ? COUNT_WIDTH'(FINAL_WINDOW) : COUNT_WIDTH'(STEP_WINDOW);
  assign pass          = window_count <= search_window;
  assign step_bit      = 4'b1000 >> step;
  assign kept          = pass ? band : band & ~step_bit;
  assign trial         = kept | step_bit >> 1;
  assign scaled        = (step == 2'd3) ? SCALED_WIDTH'(window_count)
                                        : SCALED_WIDTH'(window_count) * (FINAL_WINDOW / STEP_WINDOW);

  // after the final step: the band counted over the final window wins a tie
  assign pick_low = pass ? FINAL_SCALED - scaled <= fail_scaled - FINAL_SCALED
                         : FINAL_SCALED - pass_scaled < scaled - FINAL_SCALED;

  // no pass leaves band 0 and all passes band 15
  always_comb
    if (!has_pass && !pass) picked = 4'd0;
    else if (kept == 4'd15) picked = 4'd15;
    else picked = pick_low ? kept : kept + 1'b1;

  // lock window
  assign window_end  = window_timer == window_length - 8'd1;
  assign count_good  = window_count + LOCK_MARGIN >= COUNT_WIDTH'(window_length)
                       && window_count <= COUNT_WIDTH'(window_length) + LOCK_MARGIN;
  assign window_good = clean && !active && count_good;
  assign lock_loss   = state == LOCKED && (active || (window_end && !count_good));

  // time-out step
  assign slow         = last_count < COUNT_WIDTH'(last_window);
  assign fast         = last_count > COUNT_WIDTH'(last_window);
  assign step_up      = slow || (!fast && other_up);
  assign step_blocked = stepped || (step_up ? band == 4'd15 : band == 4'd0);

  assign bias_done = state == BIAS && timer == 9'(BIAS_CYCLES - 1);
  assign begin_run = (start && (state != BIAS || bias_done))
                     || (bias_done && start_pending)
                     || (state == LOST && (auto_restart || start_pending))
                     || (running && n25_select != n25_seen)
                     || (lock_loss && auto_restart);

  // the analog enables come from flops of their own, so that a state change cannot glitch them,
  // and a new N reaches the divider together with the hold
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      loops_on <= 1'b0;
      n25      <= 1'b1;
    end else begin
      loops_on <= closed;
      n25      <= n25_seen;
    end

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      state              <= BIAS;
      timer              <= '0;
      step               <= '0;
      start_pending      <= 1'b0;
      band               <= 4'd8;
      pcode              <= pump_code(4'd8);
      next_band          <= 4'd8;
      load_pending       <= 1'b0;
      reacquire          <= 1'b0;
      n25_seen           <= 1'b1;
      manual_run         <= 1'b0;
      window_start       <= '0;
      has_pass           <= 1'b0;
      has_fail           <= 1'b0;
      pass_scaled        <= '0;
      fail_scaled        <= '0;
      window_timer       <= '0;
      window_length      <= 8'd64;
      last_window        <= 8'd64;
      clean              <= 1'b0;
      stepped            <= 1'b0;
      other_up           <= 1'b0;
      locked             <= 1'b0;
      calibration_failed <= 1'b0;
      lock_lost          <= 1'b0;
      reference_lost     <= 1'b0;
      last_count         <= '0;
    end else begin
      timer          <= timer + 1'b1;
      n25_seen       <= n25_select;
      lock_lost      <= 1'b0;
      reference_lost <= 1'b0;

      // follow register writes while held
      if (held) begin
        if (manual_run) band <= manual_band;
        pcode <= manual_run ? manual_code : pump_table[manual_run ? manual_band : band];
      end

      if (ref_lost) begin
        // the watchdog already holds the loop, so wait for the reference to come back
        reference_lost <= 1'b1;
        if (start) start_pending <= 1'b1;
        if (running) begin
          state     <= LOST;
          locked    <= 1'b0;
          lock_lost <= locked;
        end

      end else if (start && state == BIAS && !bias_done) begin
        start_pending <= 1'b1;

      end else if (begin_run) begin
        start_pending      <= 1'b0;
        locked             <= 1'b0;
        lock_lost          <= lock_loss;
        calibration_failed <= 1'b0;
        stepped            <= 1'b0;
        has_pass           <= 1'b0;
        has_fail           <= 1'b0;
        reacquire          <= 1'b0;
        step               <= '0;
        timer              <= '0;
        next_band          <= start_band;
        manual_run         <= manual;
        // a running loop keeps its band until the hold is on
        if (held) begin
          band         <= start_band;
          pcode        <= start_code;
          load_pending <= 1'b0;
        end else begin
          load_pending <= 1'b1;
        end
        // manual runs close the loops at once when the hold has already been on
        if (manual && !running) begin
          window_timer  <= '0;
          window_start  <= divided_count;
          window_length <= lock_window;
          clean         <= 1'b1;
          state         <= TRACK;
        end else begin
          state <= SETTLE;
        end

      end else begin
        case (state)
          BIAS:
            if (bias_done) state <= IDLE;

          LOST:
            state <= IDLE;

          SETTLE:
            if (load_pending) begin
              timer <= '0;
              if (!loops_on) begin
                band         <= next_band;
                pcode        <= manual_run ? manual_code : pump_table[next_band];
                load_pending <= 1'b0;
              end
            end else if (timer == 9'(SETTLE_CYCLES - 1)) begin
              timer         <= '0;
              window_timer  <= '0;
              window_start  <= divided_count;
              window_length <= lock_window;
              clean         <= 1'b1;
              if (manual_run) state <= TRACK;
              else if (reacquire) state <= ACQUIRE;
              else state <= COUNT;
            end

          COUNT:
            if (timer == 9'(search_window - 1'b1)) begin
              last_count <= window_count;
              if (pass) begin
                has_pass    <= 1'b1;
                pass_scaled <= scaled;
              end else begin
                has_fail    <= 1'b1;
                fail_scaled <= scaled;
              end
              timer        <= '0;
              window_timer <= '0;
              window_start <= divided_count;
              clean        <= 1'b1;

              if (step != 2'd3) begin
                band  <= trial;
                pcode <= pump_table[trial];
                step  <= step + 1'b1;
                state <= SETTLE;
              end else begin
                band          <= picked;
                pcode         <= pump_table[picked];
                other_up      <= picked == kept;
                window_length <= lock_window;
                state         <= ACQUIRE;
              end
            end

          ACQUIRE, TRACK, LOCKED: begin
            window_timer <= window_timer + 1'b1;
            if (active) clean <= 1'b0;

            if (window_end) begin
              window_timer  <= '0;
              window_start  <= divided_count;
              window_length <= lock_window;
              last_window   <= window_length;
              last_count    <= window_count;
              clean         <= 1'b1;
            end

            if (lock_loss) begin
              locked    <= 1'b0;
              lock_lost <= 1'b1;
              state     <= TRACK;
            end else if (state != LOCKED && window_end && window_good) begin
              locked <= 1'b1;
              state  <= LOCKED;
            end else if (state == ACQUIRE && timer == 9'(TIMEOUT - 1)) begin
              timer <= '0;
              if (step_blocked) begin
                calibration_failed <= 1'b1;
                state              <= FAILED;
              end else begin
                // the step waits in a held settle, and acquisition starts again after it
                stepped      <= 1'b1;
                next_band    <= step_up ? band + 1'b1 : band - 1'b1;
                load_pending <= 1'b1;
                reacquire    <= 1'b1;
                state        <= SETTLE;
              end
            end
          end

          default: ;
        endcase
      end
    end
endmodule
