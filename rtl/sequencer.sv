module sequencer #(
    parameter int BIAS_CYCLES   = 64,
    parameter int PARK_CYCLES   = 63,
    parameter int SETTLE_CYCLES = 16,
    parameter int WINDOW_CYCLES = 128
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            manual,
    input  logic            relock,
    input  logic [2:0]      manual_band,
    input  logic            recal,
    input  logic [2:0]      trial_select,
    input  logic [9:0]      elapsed,
    output logic            window_mark,
    output logic [2:0]      band,
    output logic            park,
    output logic            cp_en,
    output logic            lock,
    output logic            cal_fail,
    output logic [2:0]      fail_cause,
    output logic            searching,
    output logic [2:0]      state_code,
    output logic [8:0]      frequency_count,
    output logic [8:0]      trial_count,
    output logic            trial_held
);

  localparam logic [9:0] TARGET = 10'd256;
  localparam logic [9:0] REFERENCE_PRESENT = 10'd200;
  localparam logic [8:0] CHOICE_TOLERANCE = 9'd3;
  localparam logic [3:0] LOCK_TIMEOUT_WINDOWS = 4'd8;
  localparam logic [6:0] PART_SPREAD = 7'd2;

  typedef enum logic [2:0] {
    BIAS   = 3'd0,
    PARK   = 3'd1,
    SETTLE = 3'd2,
    COUNT  = 3'd3,
    CHOOSE = 3'd4,
    TRACK  = 3'd5,
    MANUAL = 3'd6
  } state_t;

  state_t state;
  logic [7:0] timer;
  logic [2:0] result;
  logic [8:0] fast_count;
  logic [8:0] slow_count;
  logic       search_done;
  logic [1:0] bit_index;
  logic       fourth_trial;
  logic       previous_in_band;
  logic       relocking;
  logic [3:0] unlocked_windows;
  logic       timeout_armed;
  logic       out_of_reach;
  logic       timed_out;
  logic       reference_missing;
  logic [6:0] part_start;
  logic [6:0] part_low;
  logic [6:0] part_high;
  logic signed [10:0] history_1;
  logic signed [10:0] history_2;
  logic signed [10:0] history_3;

  // search step
  logic [2:0] trial_bit;
  logic       fast;
  logic       reference_present;
  logic [8:0] count;
  logic [2:0] kept;

  assign trial_bit = 3'b001 << bit_index;
  assign fast = elapsed < TARGET;
  assign reference_present = elapsed >= REFERENCE_PRESENT;
  assign count = elapsed[9] ? 9'd511 : elapsed[8:0];
  assign kept = fast ? (result | trial_bit) : result;

  // A trial counts only if the reference ran through all of it. The window is
  // checked in eight parts of 16 cycles, which a running reference fills within
  // a count or two of each other, so a start or a pause inside it shows as an
  // uneven part and the trial is repeated on the same band.
  logic       part_end;
  logic       first_part;
  logic [6:0] part;
  logic [6:0] low_next;
  logic [6:0] high_next;
  logic       accepted;

  assign part_end = (state == COUNT) && (timer[3:0] == 4'hf);
  assign first_part = timer[7:4] == 4'd0;
  assign part = elapsed[6:0] - part_start;
  assign low_next = (first_part || (part < part_low)) ? part : part_low;
  assign high_next = (first_part || (part > part_high)) ? part : part_high;
  assign accepted = reference_present && ((high_next - low_next) <= PART_SPREAD);

  // choice between r and r+1, which are the last trials that read fast and slow
  function automatic logic [8:0] distance(input logic [8:0] value);
    return (value >= 9'd256) ? value - 9'd256 : 9'd256 - value;
  endfunction

  logic [2:0] result_next;
  logic       take_next;
  logic [2:0] chosen;
  logic [8:0] chosen_distance;

  assign result_next = result + 3'd1;
  assign take_next = (result != 3'd7) && (distance(slow_count) < distance(fast_count));
  assign chosen = take_next ? result_next : result;
  assign chosen_distance = take_next ? distance(slow_count) : distance(fast_count);

  // debug read of the two counts by band code
  logic select_result;
  logic select_next;

  assign select_result = trial_select == result;
  assign select_next = (trial_select == result_next) && (result != 3'd7);
  assign trial_count = select_next ? slow_count : fast_count;
  assign trial_held = search_done && (select_result || select_next);

  // lock and loss of lock
  logic signed [10:0] error;
  logic signed [12:0] window_sum;
  logic in_band;
  logic near;
  logic sum_ok;
  logic declare;
  logic lose;

  assign error = $signed({1'b0, elapsed}) - 11'sd256;
  assign window_sum = 13'(error) + 13'(history_1) + 13'(history_2) + 13'(history_3);
  assign in_band = (error >= -11'sd1) && (error <= 11'sd1);
  assign near = (error >= -11'sd4) && (error <= 11'sd4);
  assign sum_ok = (window_sum >= -13'sd2) && (window_sum <= 13'sd2);
  // after a loss the sum must also be back within 2, which keeps a slipping loop
  // from toggling lock, while the first lock counts only its own two windows
  assign declare = in_band && previous_in_band && !out_of_reach && (sum_ok || !relocking);
  assign lose = lock && !(near && sum_ok);

  // state changes
  logic park_end;
  logic settle_end;
  logic count_end;
  logic window_end;
  logic enter_manual;
  logic restart;

  assign park_end = (state == PARK) && (timer == 8'(PARK_CYCLES - 1));
  assign settle_end = (state == SETTLE) && (timer == 8'(SETTLE_CYCLES - 1));
  assign count_end = (state == COUNT) && (timer == 8'(WINDOW_CYCLES - 1));
  assign window_end = ((state == TRACK) || (state == MANUAL)) && (timer == 8'(WINDOW_CYCLES - 1));
  // manual set during the bias wait takes over at its last cycle, so park never closes
  assign enter_manual = manual && (state != MANUAL)
      && ((state != BIAS) || (timer == 8'(BIAS_CYCLES - 1)));

  // with relock set, a band out of reach or a time-out restarts the search at the
  // next window end, so cal_fail is still seen for one window
  assign restart = ((state == BIAS) && (timer == 8'(BIAS_CYCLES - 1)))
      || ((state == MANUAL) && !manual)
      || (recal && (state != BIAS) && (state != MANUAL))
      || ((state == TRACK) && window_end && relock && (out_of_reach || timed_out || lose));

  // park_end opens the first settle interval, which is counted like the others
  assign window_mark = park_end || settle_end || count_end || window_end || (state == CHOOSE) || enter_manual;
  assign searching = (state == PARK) || (state == SETTLE) || (state == COUNT) || (state == CHOOSE);
  assign state_code = state;
  assign fail_cause = {reference_missing, timed_out, out_of_reach};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_fail <= 1'b0;
    else cal_fail <= out_of_reach || timed_out || reference_missing;
  end

  // Banks that change at most once in 16 cycles run on gated clocks. Their
  // enables follow the main process below, where a restart or manual mode
  // takes priority over the state's own step.
  logic step;
  logic window_enable;
  logic trial_accept;
  logic fast_enable;
  logic slow_enable;
  logic part_enable;
  logic window_clk;
  logic fast_clk;
  logic slow_clk;
  logic part_clk;

  assign step = !enter_manual && !restart;
  assign window_enable = enter_manual || (step && ((state == CHOOSE) || count_end || window_end));
  assign trial_accept = step && count_end && accepted;
  // the fourth trial is code 000, which is r whatever it reads
  assign fast_enable = trial_accept && (fast || fourth_trial);
  assign slow_enable = trial_accept && !(fast || fourth_trial);
  assign part_enable = step && (settle_end || part_end);

  clock_gate window_gate (.clk(clk), .enable(window_enable), .gated_clk(window_clk));
  clock_gate fast_gate (.clk(clk), .enable(fast_enable), .gated_clk(fast_clk));
  clock_gate slow_gate (.clk(clk), .enable(slow_enable), .gated_clk(slow_clk));
  clock_gate part_gate (.clk(clk), .enable(part_enable), .gated_clk(part_clk));

  // window counts and the lock history
  always_ff @(posedge window_clk or negedge rst_n) begin
    if (!rst_n) begin
      frequency_count  <= '0;
      previous_in_band <= 1'b0;
      history_1        <= '0;
      history_2        <= '0;
      history_3        <= '0;
    end else if (enter_manual || (state == CHOOSE)) begin
      previous_in_band <= 1'b0;
      history_1        <= '0;
      history_2        <= '0;
      history_3        <= '0;
    end else begin
      frequency_count <= count;
      if (window_end) begin
        previous_in_band <= in_band;
        history_1        <= error;
        history_2        <= history_1;
        // a first lock drops the window before its own two from the sum
        history_3        <= (!lock && declare && !relocking) ? '0 : history_2;
      end
    end
  end

  always_ff @(posedge fast_clk or negedge rst_n) begin
    if (!rst_n) fast_count <= '0;
    else fast_count <= count;
  end

  always_ff @(posedge slow_clk or negedge rst_n) begin
    if (!rst_n) slow_count <= '0;
    else slow_count <= count;
  end

  // parts of the trial window
  always_ff @(posedge part_clk or negedge rst_n) begin
    if (!rst_n) begin
      part_start <= '0;
      part_low   <= '0;
      part_high  <= '0;
    end else if (settle_end) begin
      part_start <= '0;
    end else begin
      part_start <= elapsed[6:0];
      part_low   <= low_next;
      part_high  <= high_next;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= BIAS;
      timer            <= '0;
      result           <= '0;
      search_done      <= 1'b0;
      bit_index        <= '0;
      fourth_trial     <= 1'b0;
      relocking        <= 1'b0;
      unlocked_windows <= '0;
      timeout_armed    <= 1'b0;
      out_of_reach     <= 1'b0;
      timed_out        <= 1'b0;
      reference_missing <= 1'b0;
      band             <= '0;
      park             <= 1'b0;
      cp_en            <= 1'b0;
      lock             <= 1'b0;
    end else begin
      timer <= timer + 8'd1;

      if (enter_manual) begin
        state            <= MANUAL;
        timer            <= '0;
        band             <= manual_band;
        park             <= 1'b0;
        cp_en            <= 1'b1;
        lock             <= 1'b0;
        out_of_reach     <= 1'b0;
        timed_out        <= 1'b0;
        reference_missing <= 1'b0;
        timeout_armed    <= 1'b1;
        relocking        <= 1'b0;
        unlocked_windows <= '0;

      end else if (restart) begin
        state        <= PARK;
        timer        <= '0;
        band         <= 3'b100;
        park         <= 1'b1;
        cp_en        <= 1'b0;
        lock         <= 1'b0;
        out_of_reach <= 1'b0;
        timed_out    <= 1'b0;
        reference_missing <= 1'b0;
        timeout_armed <= 1'b0;
        result       <= '0;
        search_done  <= 1'b0;
        bit_index    <= 2'd2;
        fourth_trial <= 1'b0;

      end else begin
        case (state)
          PARK: begin
            if (timer == 8'(PARK_CYCLES - 1)) begin
              state <= SETTLE;
              timer <= '0;
            end
          end

          SETTLE: begin
            if (settle_end) begin
              state <= COUNT;
              timer <= '0;
            end
          end

          COUNT: begin
            if (count_end) begin
              timer <= '0;
              state <= SETTLE;

              // a rejected trial is repeated on the same band, and one without
              // the reference shows cal_fail until a trial is accepted
              if (!accepted) begin
                if (!reference_present) reference_missing <= 1'b1;
              end else begin
                reference_missing <= 1'b0;

                if (fourth_trial) begin
                  state <= CHOOSE;
                end else if (bit_index != 2'd0) begin
                  result    <= kept;
                  band      <= kept | (trial_bit >> 1);
                  bit_index <= bit_index - 2'd1;
                end else if (kept == 3'd0) begin
                  band         <= 3'd0;
                  fourth_trial <= 1'b1;
                end else begin
                  result <= kept;
                  state  <= CHOOSE;
                end
              end
            end
          end

          CHOOSE: begin
            state            <= TRACK;
            timer            <= '0;
            search_done      <= 1'b1;
            band             <= chosen;
            park             <= 1'b0;
            cp_en            <= 1'b1;
            out_of_reach     <= chosen_distance > CHOICE_TOLERANCE;
            timed_out        <= 1'b0;
            timeout_armed    <= chosen_distance <= CHOICE_TOLERANCE;
            lock             <= 1'b0;
            relocking        <= 1'b0;
            unlocked_windows <= '0;
          end

          TRACK, MANUAL: begin
            if (state == MANUAL) band <= manual_band;

            if (window_end) begin
              timer <= '0;

              if (lock) begin
                if (lose) begin
                  lock             <= 1'b0;
                  relocking        <= 1'b1;
                  unlocked_windows <= '0;
                end
              end else if (declare) begin
                lock          <= 1'b1;
                timeout_armed <= 1'b0;
                timed_out     <= 1'b0;
              end else if (timeout_armed) begin
                // armed only up to the first lock, so a later loss never times out
                if (unlocked_windows != LOCK_TIMEOUT_WINDOWS) unlocked_windows <= unlocked_windows + 4'd1;
                if (unlocked_windows == LOCK_TIMEOUT_WINDOWS - 4'd1) timed_out <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
