module cadquadclock_logic (
    input  logic       rst_n,
    input  logic       clk_logic,
    input  logic       ref_buf,
    input  logic       reg_clk,
    input  logic       reg_wr,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       qmon_out,
    output logic [2:0] band,
    output logic       park,
    output logic       cp_en,
    output logic       qmon_en,
    output logic       qmon_chop,
    output logic       qmon_exchange,
    output logic [4:0] qmon_code,
    output logic       qmon_strobe,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       cal_fail
);

  localparam int STATUS_WIDTH = 60;

  // resets
  logic logic_rst_n;
  logic reference_rst_n;
  logic register_rst_n;

  reset_synchronizer logic_reset (.clk(clk_logic), .rst_n(rst_n), .rst_sync_n(logic_rst_n));
  reset_synchronizer reference_reset (.clk(ref_buf), .rst_n(rst_n), .rst_sync_n(reference_rst_n));
  reset_synchronizer register_reset (.clk(reg_clk), .rst_n(rst_n), .rst_sync_n(register_rst_n));

  // reference count
  logic [9:0] reference_gray;
  logic [9:0] elapsed;
  logic       window_mark;

  reference_counter #(.WIDTH(10)) reference_count (
      .clk(ref_buf),
      .rst_n(reference_rst_n),
      .gray(reference_gray)
  );

  window_counter #(.WIDTH(10)) window_count (
      .clk(clk_logic),
      .rst_n(logic_rst_n),
      .reference_gray(reference_gray),
      .mark(window_mark),
      .elapsed(elapsed)
  );

  // host commands into clk_logic
  logic       manual_register;
  logic       relock_register;
  logic [2:0] band_register;
  logic [2:0] trial_select_register;
  logic       start_toggle;
  logic       recal_toggle;
  logic       manual;
  logic       relock;
  logic [2:0] manual_band;
  logic [2:0] trial_select;
  logic       start;
  logic       recal;
  logic       start_seen;
  logic       recal_seen;

  command_crossing commands (
      .clk(clk_logic),
      .rst_n(logic_rst_n),
      .manual_in(manual_register),
      .relock_in(relock_register),
      .band_in(band_register),
      .trial_select_in(trial_select_register),
      .start_toggle(start_toggle),
      .recal_toggle(recal_toggle),
      .manual(manual),
      .relock(relock),
      .band(manual_band),
      .trial_select(trial_select),
      .start(start),
      .recal(recal),
      .start_seen(start_seen),
      .recal_seen(recal_seen)
  );

  // band search and lock
  logic            lock_logic;
  logic            cal_fail_logic;
  logic            searching;
  logic [2:0]      state_code;
  logic [2:0]      fail_cause;
  logic [8:0]      frequency_count;
  logic [8:0]      trial_count;
  logic            trial_held;

  sequencer loop_sequencer (
      .clk(clk_logic),
      .rst_n(logic_rst_n),
      .manual(manual),
      .relock(relock),
      .manual_band(manual_band),
      .recal(recal),
      .trial_select(trial_select),
      .elapsed(elapsed),
      .window_mark(window_mark),
      .band(band),
      .park(park),
      .cp_en(cp_en),
      .lock(lock_logic),
      .cal_fail(cal_fail_logic),
      .fail_cause(fail_cause),
      .searching(searching),
      .state_code(state_code),
      .frequency_count(frequency_count),
      .trial_count(trial_count),
      .trial_held(trial_held)
  );

  // quadrature monitor
  logic            monitor_busy;
  logic [3:0][4:0] monitor_codes;
  logic [7:0]      monitor_skew;

  // The monitor waits in its idle state almost always, so its clock runs only while
  // it is busy or being started. Its comparator synchroniser is stale for the first
  // cycles of a run, which wait far longer than that before the first strobe.
  logic monitor_clk;

  clock_gate monitor_gate (.clk(clk_logic), .enable(monitor_busy || start), .gated_clk(monitor_clk));

  monitor_sequencer quadrature_monitor (
      .clk(monitor_clk),
      .rst_n(logic_rst_n),
      .start(start),
      .qmon_out(qmon_out),
      .qmon_en(qmon_en),
      .qmon_chop(qmon_chop),
      .qmon_exchange(qmon_exchange),
      .qmon_code(qmon_code),
      .qmon_strobe(qmon_strobe),
      .busy(monitor_busy),
      .codes(monitor_codes),
      .skew(monitor_skew)
  );

  // status into reg_clk
  logic            start_seen_copy;
  logic            recal_seen_copy;
  logic            searching_copy;
  logic            monitor_busy_copy;
  logic [2:0]      band_copy;
  logic [2:0]      state_copy;
  logic [2:0]      fail_cause_copy;
  logic [8:0]      frequency_copy;
  logic [8:0]      trial_count_copy;
  logic            trial_held_copy;
  logic [3:0][4:0] monitor_codes_copy;
  logic [7:0]      monitor_skew_copy;

  status_crossing #(.WIDTH(STATUS_WIDTH)) status (
      .source_clk(clk_logic),
      .source_rst_n(logic_rst_n),
      .source_data({start_seen, recal_seen, searching, monitor_busy, band, state_code,
                    fail_cause, frequency_count, trial_count, trial_held, monitor_codes, monitor_skew}),
      .destination_clk(reg_clk),
      .destination_rst_n(register_rst_n),
      .destination_data({start_seen_copy, recal_seen_copy, searching_copy, monitor_busy_copy,
                         band_copy, state_copy, fail_cause_copy, frequency_copy, trial_count_copy,
                         trial_held_copy, monitor_codes_copy, monitor_skew_copy})
  );

  logic watchdog_expired;

  watchdog clock_watchdog (
      .clk_logic(clk_logic),
      .clk_logic_rst_n(logic_rst_n),
      .reg_clk(reg_clk),
      .reg_rst_n(register_rst_n),
      .expired(watchdog_expired)
  );

  // host registers
  register_file registers (
      .clk(reg_clk),
      .rst_n(register_rst_n),
      .write(reg_wr),
      .address(reg_addr),
      .write_data(reg_wdata),
      .read_data(reg_rdata),
      .manual(manual_register),
      .relock(relock_register),
      .band(band_register),
      .trial_select(trial_select_register),
      .start_toggle(start_toggle),
      .recal_toggle(recal_toggle),
      .lock_logic(lock_logic),
      .cal_fail_logic(cal_fail_logic),
      .watchdog_expired(watchdog_expired),
      .lock(lock),
      .cal_fail(cal_fail),
      .start_seen(start_seen_copy),
      .recal_seen(recal_seen_copy),
      .searching(searching_copy),
      .monitor_busy(monitor_busy_copy),
      .band_in_use(band_copy),
      .state_code(state_copy),
      .fail_cause(fail_cause_copy),
      .frequency_count(frequency_copy),
      .trial_count(trial_count_copy),
      .trial_held(trial_held_copy),
      .monitor_codes(monitor_codes_copy),
      .monitor_skew(monitor_skew_copy)
  );

endmodule
