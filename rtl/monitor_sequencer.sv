module monitor_sequencer #(
    parameter int ENABLE_CYCLES = 128,
    parameter int SWITCH_CYCLES = 64,
    parameter int CODE_CYCLES   = 4,
    parameter int STROBE_CYCLES = 3
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            qmon_out,
    output logic            qmon_en,
    output logic            qmon_chop,
    output logic            qmon_exchange,
    output logic [4:0]      qmon_code,
    output logic            qmon_strobe,
    output logic            busy,
    output logic [3:0][4:0] codes,
    output logic [7:0]      skew
);

  // The monitor's filter tracks while qmon_code is zero and holds otherwise, so the
  // code is zero exactly while the filter settles. During a conversion the code
  // changes one bit at an edge (DROP clears a rejected bit an edge after the next
  // trial bit is set) and never passes through zero, which keeps the hold closed.
  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    TRACK  = 3'd1,
    WAIT   = 3'd2,
    STROBE = 3'd3,
    DROP   = 3'd4,
    FINISH = 3'd5
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic [2:0] bit_index;
  logic [1:0] conversion;
  logic       decision;
  logic [4:0] trial_bit;
  logic [4:0] kept;
  logic [4:0] rejected;

  bit_synchronizer comparator_synchronizer (
      .clk(clk),
      .rst_n(rst_n),
      .d(qmon_out),
      .q(decision)
  );

  assign trial_bit = 5'b00001 << bit_index;
  assign kept = decision ? qmon_code : (qmon_code & ~trial_bit);
  assign busy = state != IDLE;

  // readings with chop high count negative, so offsets cancel and the skew adds
  logic signed [7:0] sum;

  assign sum = $signed({3'b000, codes[0]}) + $signed({3'b000, codes[1]})
      - $signed({3'b000, codes[2]}) - $signed({3'b000, codes[3]});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      bit_index     <= '0;
      conversion    <= '0;
      qmon_en       <= 1'b0;
      qmon_chop     <= 1'b0;
      qmon_exchange <= 1'b0;
      qmon_code     <= '0;
      qmon_strobe   <= 1'b0;
      rejected      <= '0;
      codes         <= '0;
      skew          <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state         <= TRACK;
            timer         <= 8'(ENABLE_CYCLES - 1);
            conversion    <= 2'd0;
            bit_index     <= 3'd4;
            qmon_en       <= 1'b1;
            qmon_chop     <= 1'b0;
            qmon_exchange <= 1'b0;
            qmon_code     <= '0;
          end
        end

        TRACK: begin
          if (timer == 8'd0) begin
            state     <= WAIT;
            timer     <= 8'(CODE_CYCLES - 1);
            qmon_code <= 5'b10000;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        WAIT: begin
          if (timer == 8'd0) begin
            state       <= STROBE;
            timer       <= 8'(STROBE_CYCLES - 1);
            qmon_strobe <= 1'b1;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        STROBE: begin
          if (timer == 8'd0) begin
            qmon_strobe <= 1'b0;

            if (bit_index != 3'd0) begin
              state     <= DROP;
              qmon_code <= qmon_code | (trial_bit >> 1);
              rejected  <= decision ? 5'b00000 : trial_bit;
              bit_index <= bit_index - 3'd1;
            end else begin
              state             <= TRACK;
              codes[conversion] <= kept;
              bit_index         <= 3'd4;
              qmon_code         <= '0;
              timer             <= 8'(SWITCH_CYCLES - 1);
              conversion        <= conversion + 2'd1;
              {qmon_chop, qmon_exchange} <= conversion + 2'd1;
              if (conversion == 2'd3) state <= FINISH;
            end
          end else begin
            timer <= timer - 8'd1;
          end
        end

        DROP: begin
          state     <= WAIT;
          timer     <= 8'(CODE_CYCLES - 1);
          qmon_code <= qmon_code & ~rejected;
        end

        FINISH: begin
          state         <= IDLE;
          skew          <= $unsigned(sum);
          qmon_en       <= 1'b0;
          qmon_chop     <= 1'b0;
          qmon_exchange <= 1'b0;
          qmon_code     <= '0;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
