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
    input  logic [9:0]      elapsed,
    output logic            window_mark,
    output logic [2:0]      band,
    output logic            park,
    output logic            cp_en,
    output logic            lock,
    output logic            cal_fail,
    output logic            searching,
    output logic [2:0]      state_code,
    output logic [8:0]      frequency_count,
    output logic [7:0][8:0] trial_counts,
    output logic [7:0]      trialled
);

  localparam logic [9:0] TARGET = 10'd256;
  localparam logic [9:0] REFERENCE_PRESENT = 10'd200;
  localparam logic [8:0] CHOICE_TOLERANCE = 9'd3;
  localparam logic [3:0] LOCK_TIMEOUT_WINDOWS = 4'd8;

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
  logic [1:0] bit_index;
  logic       fourth_trial;
  logic       previous_in_band;
  logic       relocking;
  logic [3:0] unlocked_windows;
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

  // choice between r and r+1
  function automatic logic [8:0] distance(input logic [8:0] value);
    return (value >= 9'd256) ? value - 9'd256 : 9'd256 - value;
  endfunction

  logic [2:0] result_next;
  logic       take_next;
  logic [2:0] chosen;
  logic [8:0] chosen_distance;

  assign result_next = result + 3'd1;
  assign take_next = (result != 3'd7)
      && (distance(trial_counts[result_next]) < distance(trial_counts[result]));
  assign chosen = take_next ? result_next : result;
  assign chosen_distance = distance(trial_counts[chosen]);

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
  assign declare = in_band && previous_in_band && !cal_fail && (sum_ok || !relocking);
  assign lose = lock && !(near && sum_ok);

  // state changes
  logic settle_end;
  logic count_end;
  logic window_end;
  logic enter_manual;
  logic restart;

  assign settle_end = (state == SETTLE) && (timer == 8'(SETTLE_CYCLES - 1));
  assign count_end = (state == COUNT) && (timer == 8'(WINDOW_CYCLES - 1));
  assign window_end = ((state == TRACK) || (state == MANUAL)) && (timer == 8'(WINDOW_CYCLES - 1));
  // manual set during the bias wait takes over at its last cycle, so park never closes
  assign enter_manual = manual && (state != MANUAL)
      && ((state != BIAS) || (timer == 8'(BIAS_CYCLES - 1)));

  // with relock set, a failed search or time-out restarts at the next window end,
  // so cal_fail is still seen for one window
  assign restart = ((state == BIAS) && (timer == 8'(BIAS_CYCLES - 1)))
      || ((state == MANUAL) && !manual)
      || (recal && (state != BIAS) && (state != MANUAL))
      || ((state == TRACK) && window_end && relock && (cal_fail || lose));

  assign window_mark = settle_end || count_end || window_end || (state == CHOOSE) || enter_manual;
  assign searching = (state == PARK) || (state == SETTLE) || (state == COUNT) || (state == CHOOSE);
  assign state_code = state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= BIAS;
      timer            <= '0;
      result           <= '0;
      bit_index        <= '0;
      fourth_trial     <= 1'b0;
      previous_in_band <= 1'b0;
      relocking        <= 1'b0;
      unlocked_windows <= '0;
      history_1        <= '0;
      history_2        <= '0;
      history_3        <= '0;
      band             <= '0;
      park             <= 1'b0;
      cp_en            <= 1'b0;
      lock             <= 1'b0;
      cal_fail         <= 1'b0;
      frequency_count  <= '0;
      trial_counts     <= '0;
      trialled         <= '0;
    end else begin
      timer <= timer + 8'd1;

      if (enter_manual) begin
        state            <= MANUAL;
        timer            <= '0;
        band             <= manual_band;
        park             <= 1'b0;
        cp_en            <= 1'b1;
        lock             <= 1'b0;
        cal_fail         <= 1'b0;
        previous_in_band <= 1'b0;
        relocking        <= 1'b0;
        unlocked_windows <= '0;
        history_1        <= '0;
        history_2        <= '0;
        history_3        <= '0;

      end else if (restart) begin
        state        <= PARK;
        timer        <= '0;
        band         <= 3'b100;
        park         <= 1'b1;
        cp_en        <= 1'b0;
        lock         <= 1'b0;
        cal_fail     <= 1'b0;
        result       <= '0;
        bit_index    <= 2'd2;
        fourth_trial <= 1'b0;
        trialled     <= '0;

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
              frequency_count <= count;
              timer           <= '0;
              state           <= SETTLE;

              // a window without the reference proves nothing, so the search starts over
              if (!reference_present) begin
                cal_fail     <= 1'b1;
                band         <= 3'b100;
                result       <= '0;
                bit_index    <= 2'd2;
                fourth_trial <= 1'b0;
                trialled     <= '0;
              end else begin
                cal_fail            <= 1'b0;
                trial_counts[band]  <= count;
                trialled[band]      <= 1'b1;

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
            band             <= chosen;
            park             <= 1'b0;
            cp_en            <= 1'b1;
            cal_fail         <= chosen_distance > CHOICE_TOLERANCE;
            lock             <= 1'b0;
            previous_in_band <= 1'b0;
            relocking        <= 1'b0;
            unlocked_windows <= '0;
            history_1        <= '0;
            history_2        <= '0;
            history_3        <= '0;
          end

          TRACK, MANUAL: begin
            if (state == MANUAL) band <= manual_band;

            if (window_end) begin
              timer            <= '0;
              frequency_count  <= count;
              history_1        <= error;
              history_2        <= history_1;
              history_3        <= history_2;
              previous_in_band <= in_band;

              if (lock) begin
                if (lose) begin
                  lock             <= 1'b0;
                  relocking        <= 1'b1;
                  unlocked_windows <= '0;
                end
              end else if (declare) begin
                lock <= 1'b1;
                if (!relocking) history_3 <= '0;
              end else begin
                if (unlocked_windows != LOCK_TIMEOUT_WINDOWS) unlocked_windows <= unlocked_windows + 4'd1;
                if ((state == TRACK) && (unlocked_windows == LOCK_TIMEOUT_WINDOWS - 4'd1)) cal_fail <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
