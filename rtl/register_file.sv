module register_file (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            write,
    input  logic [3:0]      address,
    input  logic [7:0]      write_data,
    output logic [7:0]      read_data,
    output logic            manual,
    output logic            relock,
    output logic [2:0]      band,
    output logic [2:0]      trial_select,
    output logic            start_toggle,
    output logic            recal_toggle,
    input  logic            lock_logic,
    input  logic            cal_fail_logic,
    input  logic            watchdog_expired,
    output logic            lock,
    output logic            cal_fail,
    input  logic            start_seen,
    input  logic            recal_seen,
    input  logic            searching,
    input  logic            monitor_busy,
    input  logic [2:0]      band_in_use,
    input  logic [2:0]      state_code,
    input  logic [2:0]      fail_cause,
    input  logic [8:0]      frequency_count,
    input  logic [8:0]      trial_count,
    input  logic            trial_held,
    input  logic [3:0][4:0] monitor_codes,
    input  logic [7:0]      monitor_skew
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] FREQUENCY_LOW = 4'h3;
  localparam logic [3:0] FREQUENCY_HIGH = 4'h4;
  localparam logic [3:0] TRIAL_SELECT = 4'h5;
  localparam logic [3:0] TRIAL_LOW = 4'h6;
  localparam logic [3:0] TRIAL_HIGH = 4'h7;
  localparam logic [3:0] MONITOR_SKEW = 4'h8;
  localparam logic [3:0] MONITOR_CODE_0 = 4'h9;
  localparam logic [3:0] MONITOR_CODE_1 = 4'hA;
  localparam logic [3:0] MONITOR_CODE_2 = 4'hB;
  localparam logic [3:0] MONITOR_CODE_3 = 4'hC;
  localparam logic [3:0] STATE = 4'hD;

  logic       lock_sync;
  logic       cal_fail_sync;
  logic       busy;
  logic       search_running;

  bit_synchronizer #(.WIDTH(2)) status_synchronizer (
      .clk(clk),
      .rst_n(rst_n),
      .d({lock_logic, cal_fail_logic}),
      .q({lock_sync, cal_fail_sync})
  );

  // a command counts as running from its write until clk_logic reports it seen
  assign busy = (start_toggle != start_seen) || monitor_busy;
  assign search_running = (recal_toggle != recal_seen) || searching;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      manual       <= 1'b0;
      relock       <= 1'b0;
      band         <= '0;
      start_toggle <= 1'b0;
      recal_toggle <= 1'b0;
      trial_select <= '0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      read_data    <= '0;
    end else begin
      lock     <= lock_sync && !watchdog_expired;
      cal_fail <= cal_fail_sync;

      if (write) begin
        case (address)
          CONTROL: begin
            manual <= write_data[0];
            relock <= write_data[1];
            if (write_data[2]) start_toggle <= ~start_toggle;
            if (write_data[3]) recal_toggle <= ~recal_toggle;
          end
          BAND: band <= write_data[2:0];
          TRIAL_SELECT: trial_select <= write_data[2:0];
          default: ;
        endcase
      end

      case (address)
        CONTROL: read_data <= {5'd0, busy, relock, manual};
        BAND: read_data <= {5'd0, band};
        STATUS: read_data <= {1'b0, band_in_use, busy, search_running, cal_fail, lock};
        FREQUENCY_LOW: read_data <= frequency_count[7:0];
        FREQUENCY_HIGH: read_data <= {7'd0, frequency_count[8]};
        TRIAL_SELECT: read_data <= {5'd0, trial_select};
        TRIAL_LOW: read_data <= trial_count[7:0];
        TRIAL_HIGH: read_data <= {6'd0, trial_held, trial_count[8]};
        MONITOR_SKEW: read_data <= monitor_skew;
        MONITOR_CODE_0: read_data <= {3'd0, monitor_codes[0]};
        MONITOR_CODE_1: read_data <= {3'd0, monitor_codes[1]};
        MONITOR_CODE_2: read_data <= {3'd0, monitor_codes[2]};
        MONITOR_CODE_3: read_data <= {3'd0, monitor_codes[3]};
        STATE: read_data <= {2'd0, fail_cause, state_code};
        default: read_data <= '0;
      endcase
    end
  end

endmodule
