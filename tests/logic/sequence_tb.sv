`timescale 1ns/1ps

module sequence_tb;

  localparam int LOCK = 0;
  localparam int CAL_FAIL = 1;
  localparam int PARK = 2;
  localparam int CLOSED = 3;
  localparam int QMON_EN = 4;

  localparam real WINDOW_NS = 2048.0;

  logic       rst_n = 1'b0;
  logic       clk_logic;
  logic       ref_buf;
  logic       reg_clk = 1'b0;
  logic       reg_wr = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       qmon_out = 1'b0;

  wire [2:0] band;
  wire       park;
  wire       cp_en;
  wire       qmon_en;
  wire       qmon_chop;
  wire       qmon_exchange;
  wire [4:0] qmon_code;
  wire       qmon_strobe;
  wire [7:0] reg_rdata;
  wire       lock;
  wire       cal_fail;

  cadquadclock_logic dut (.*);

  // host clock
  real reg_half_period = 10.0;

  always #(reg_half_period) reg_clk = ~reg_clk;

  // reference, with edges added or removed inside a window on request
  real  reference_period = 8.0;
  bit   reference_running = 1'b1;
  logic reference_clean = 1'b0;
  logic skip_mask = 1'b0;
  logic extra_pulse = 1'b0;

  always begin
    if (!reference_running) begin
      reference_clean = 1'b0;
      wait (reference_running);
    end
    #(reference_period / 2.0) reference_clean = 1'b1;
    #(reference_period / 2.0) reference_clean = 1'b0;
  end

  assign ref_buf = (reference_clean & ~skip_mask) | extra_pulse;

  task automatic inject(input int edges);
    if (edges > 0) begin
      repeat (edges) begin
        @(negedge reference_clean);
        #1 extra_pulse = 1'b1;
        #1 extra_pulse = 1'b0;
      end
    end else if (edges < 0) begin
      @(negedge reference_clean);
      #1 skip_mask = 1'b1;
      repeat (-edges) @(posedge reference_clean);
      @(negedge reference_clean);
      #1 skip_mask = 1'b0;
    end
  endtask

  // vco stand-in: each band has its frequency at vdd/2 and a reach either side,
  // and a closed loop that can reach the target follows the reference in phase
  real band_frequency[8];
  real reach = 0.070;
  bit  vco_stopped = 1'b0;
  bit  refuse_lock = 1'b0;
  real forced_frequency = 0.0;
  bit  phase_locked = 1'b0;
  real vco_frequency = 4.0;

  function automatic real target_frequency();
    return 32.0 / reference_period;
  endfunction

  always begin
    real centre;
    real target;
    #5;
    centre = band_frequency[band];
    target = target_frequency();
    if (park || !cp_en) begin
      phase_locked  = 1'b0;
      vco_frequency = centre;
    end else if (forced_frequency > 0.0) begin
      phase_locked  = 1'b0;
      vco_frequency = forced_frequency;
    end else if (!reference_running) begin
      phase_locked  = 1'b0;
      vco_frequency = centre - reach;
    end else if (!refuse_lock && target <= centre + reach && target >= centre - reach) begin
      phase_locked  = 1'b1;
      vco_frequency = target;
    end else begin
      phase_locked  = 1'b0;
      vco_frequency = (target > centre) ? centre + reach : centre - reach;
    end
  end

  logic clk_free = 1'b0;
  logic clk_locked = 1'b0;

  always begin
    if (vco_stopped || phase_locked) #1;
    else #(32.0 / vco_frequency) clk_free = ~clk_free;
  end

  always @(posedge reference_clean) if (phase_locked && !vco_stopped) clk_locked <= #2 ~clk_locked;

  assign clk_logic = phase_locked ? clk_locked : clk_free;

  // behavioural monitor comparator, levels in ladder steps
  real skew_steps = 0.0;
  real offset_steps = 0.0;
  real port_steps = 0.0;

  function automatic real detector_level(input bit chop, input bit exchange);
    real sign_chop = chop ? -1.0 : 1.0;
    real sign_exchange = exchange ? -1.0 : 1.0;
    return 16.0 + offset_steps + sign_chop * (skew_steps + sign_exchange * port_steps);
  endfunction

  always @(posedge qmon_strobe) #1 qmon_out = detector_level(qmon_chop, qmon_exchange) > real'(qmon_code);

  // monitor timing rules, in clk_logic cycles because the loop may still be searching
  int code_age = 0;
  int switch_age = 0;
  int enable_age = 0;
  int strobe_count = 0;
  int monitor_violations = 0;

  always @(posedge clk_logic) begin
    code_age++;
    switch_age++;
    enable_age++;
  end

  always @(qmon_code) code_age = 0;
  always @(qmon_chop or qmon_exchange) switch_age = 0;
  always @(posedge qmon_en) enable_age = 0;

  always @(posedge qmon_strobe) begin
    strobe_count++;
    if (!qmon_en) monitor_violations++;
    if (code_age < 4 || switch_age < 64 || enable_age < 128) monitor_violations++;
  end

  always @(qmon_code) #0.1 if (qmon_strobe) monitor_violations++;

  // case bookkeeping
  string case_name;
  string first_error;
  int    case_errors;
  int    failures = 0;
  int    cases = 0;

  task automatic begin_case(input string name);
    case_name         = name;
    case_errors       = 0;
    first_error       = "";
    reg_half_period   = 10.0;
    reference_period  = 8.0;
    reference_running = 1'b1;
    reach             = 0.070;
    vco_stopped       = 1'b0;
    refuse_lock       = 1'b0;
    forced_frequency  = 0.0;
    skew_steps        = 0.0;
    offset_steps      = 0.0;
    port_steps        = 0.0;
    place_target(3, 0.25);
  endtask

  task automatic expect_true(input bit condition, input string message);
    if (!condition) begin
      if (case_errors == 0) first_error = message;
      case_errors++;
    end
  endtask

  task automatic end_case();
    cases++;
    if (case_errors == 0) begin
      $display("case %s pass", case_name);
    end else begin
      failures++;
      $display("case %s fail: %s", case_name, first_error);
    end
  endtask

  // band tables
  task automatic set_bands(input real top, input real step);
    for (int code = 0; code < 8; code++) band_frequency[code] = top - step * code;
  endtask

  // 4 GHz at a fraction of the way from band code to code + 1
  task automatic place_target(input int code, input real fraction);
    set_bands(4.0 + 0.080 * (code + fraction), 0.080);
  endtask

  function automatic real model_count(input int code);
    return 256.0 * target_frequency() / band_frequency[code];
  endfunction

  function automatic int nearest_band();
    int  best = 0;
    real distance;
    for (int code = 1; code < 8; code++) begin
      distance = model_count(code) - 256.0;
      if (distance < 0.0) distance = -distance;
      if (distance < ((model_count(best) > 256.0) ? model_count(best) - 256.0 : 256.0 - model_count(best)))
        best = code;
    end
    return best;
  endfunction

  function automatic real nearest_distance();
    real distance = model_count(nearest_band()) - 256.0;
    return (distance < 0.0) ? -distance : distance;
  endfunction

  // expected trials of the binary search on the model counts
  function automatic logic [7:0] expected_trials();
    logic [7:0] trials = '0;
    logic [2:0] result = '0;
    logic [2:0] code;
    for (int position = 2; position >= 0; position--) begin
      code = result | (3'b001 << position);
      trials[code] = 1'b1;
      if (model_count(code) < 256.0) result = code;
    end
    if (result == 3'd0) trials[0] = 1'b1;
    return trials;
  endfunction

  function automatic int expected_result();
    logic [2:0] result = '0;
    for (int position = 2; position >= 0; position--)
      if (model_count(result | (3'b001 << position)) < 256.0) result = result | (3'b001 << position);
    return result;
  endfunction

  // host port
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge reg_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_wr    = 1'b1;
    @(negedge reg_clk);
    reg_wr = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge reg_clk);
    reg_addr = address;
    @(posedge reg_clk);
    #1 data = reg_rdata;
  endtask

  task automatic read_frequency(output int count);
    logic [7:0] low;
    logic [7:0] high;
    read_register(4'h3, low);
    read_register(4'h4, high);
    count = {high[0], low};
  endtask

  // the register port ignores writes until its reset synchroniser has released
  real reset_release;

  task automatic apply_reset();
    rst_n  = 1'b0;
    reg_wr = 1'b0;
    #100 rst_n = 1'b1;
    reset_release = $realtime;
    repeat (3) @(posedge reg_clk);
  endtask

  // polling
  function automatic logic probe(input int which);
    case (which)
      LOCK: return lock;
      CAL_FAIL: return cal_fail;
      PARK: return park;
      CLOSED: return !park && cp_en;
      QMON_EN: return qmon_en;
      default: return 1'bx;
    endcase
  endfunction

  task automatic wait_probe(input int which, input logic value, input real limit, output real waited);
    real start = $realtime;
    bit  found = 1'b0;
    while (!found && $realtime - start < limit) begin
      if (probe(which) === value) found = 1'b1;
      else #10;
    end
    waited = found ? $realtime - start : -1.0;
  endtask

  task automatic holds(input int which, input logic value, input real duration, output bit held);
    real start = $realtime;
    held = 1'b1;
    while ($realtime - start < duration) begin
      if (probe(which) !== value) held = 1'b0;
      #10;
    end
  endtask

  // windows of the closed loop
  task automatic next_window_boundary();
    do @(negedge clk_logic); while (dut.window_mark !== 1'b1);
    @(posedge clk_logic);
    #1;
  endtask

  task automatic lock_after_search(output bit locked);
    real waited;
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    expect_true(waited >= 0.0, "loop never closed");
    wait_probe(LOCK, 1'b1, 8000.0, waited);
    locked = waited >= 0.0;
    expect_true(locked, "no lock after the search");
  endtask

  // window_offsets[i] is added to the count of window i, and lock must read
  // window_expected[i] once that window has closed
  int window_offsets[8];
  bit window_expected[8];

  task automatic run_windows(input int count);
    repeat (4) next_window_boundary();
    for (int i = 0; i < count; i++) begin
      #300 inject(window_offsets[i]);
      next_window_boundary();
      #200 expect_true(lock === window_expected[i],
                       $sformatf("lock %b after window %0d, expected %b", lock, i, window_expected[i]));
    end
  endtask

  task automatic search_case(input string name, input int code, input real fraction);
    bit locked;
    begin_case(name);
    place_target(code, fraction);
    apply_reset();
    lock_after_search(locked);
    expect_true(band == 3'(nearest_band()), $sformatf("band %0d, expected %0d", band, nearest_band()));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();
  endtask

  task automatic out_of_range_case(input string name, input real top, input int expected_band);
    real        waited;
    bit         held;
    logic [7:0] data;
    begin_case(name);
    set_bands(top, 0.080);
    apply_reset();
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    expect_true(waited >= 0.0, "loop never closed");
    wait_probe(CAL_FAIL, 1'b1, 500.0, waited);
    expect_true(waited >= 0.0, "cal_fail not set when the loop closed");
    expect_true(band == 3'(expected_band), $sformatf("band %0d, expected %0d", band, expected_band));
    holds(LOCK, 1'b0, 25000.0, held);
    expect_true(held, "lock with cal_fail set");
    read_register(4'hD, data);
    expect_true(data[5:3] == 3'b001, $sformatf("state reads %h, expected the out-of-reach cause", data));
    expect_true(cal_fail === 1'b1, "cal_fail cleared");
    end_case();
  endtask

  task automatic window_case(input string name, input int count);
    bit locked;
    begin_case(name);
    apply_reset();
    lock_after_search(locked);
    if (locked) run_windows(count);
    end_case();
  endtask

  // cases
  initial begin
    real        waited;
    real        start;
    bit         held;
    bit         locked;
    int         count;
    logic [7:0] data;
    logic [7:0] high;
    logic [7:0] trials;

    // reset values and register access
    begin_case("registers");
    apply_reset();
    read_register(4'h0, data);
    expect_true(data == 8'h00, $sformatf("control reads %h after reset", data));
    read_register(4'h1, data);
    expect_true(data == 8'h00, $sformatf("band reads %h after reset", data));
    write_register(4'h1, 8'hff);
    read_register(4'h1, data);
    expect_true(data == 8'h07, $sformatf("band reads %h after writing ff", data));
    write_register(4'h0, 8'h02);
    read_register(4'h0, data);
    expect_true(data == 8'h02, $sformatf("control reads %h after writing 02", data));
    write_register(4'h5, 8'h06);
    read_register(4'h5, data);
    expect_true(data == 8'h06, $sformatf("trial select reads %h after writing 06", data));
    read_register(4'hE, data);
    expect_true(data == 8'h00, "address e does not read 0");
    read_register(4'h2, data);
    expect_true(data[2] == 1'b0 && data[0] == 1'b0, $sformatf("status %h during the bias wait", data));
    end_case();

    // band search
    for (int code = 0; code < 7; code++) begin
      search_case($sformatf("search_bands_%0d_%0d_near_%0d", code, code + 1, code), code, 0.25);
      search_case($sformatf("search_bands_%0d_%0d_near_%0d", code, code + 1, code + 1), code, 0.75);
    end

    begin_case("search_above_band_0");
    set_bands(3.970, 0.080);
    apply_reset();
    lock_after_search(locked);
    expect_true(band == 3'd0, $sformatf("band %0d, expected 0", band));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    begin_case("search_below_band_7");
    set_bands(4.030 + 7 * 0.080, 0.080);
    apply_reset();
    lock_after_search(locked);
    expect_true(band == 3'd7, $sformatf("band %0d, expected 7", band));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    // bands 0.8 % fast: 011 counts 251.5 and 100 counts 256.5
    begin_case("search_review_finding_3");
    set_bands(1024.0 / 256.5 + 4 * (1024.0 / 251.5 - 1024.0 / 256.5), 1024.0 / 251.5 - 1024.0 / 256.5);
    apply_reset();
    lock_after_search(locked);
    expect_true(band == 3'd4, $sformatf("band %0d, expected 4", band));
    end_case();

    // only r and r+1 keep their counts, and a new select reaches clk_logic and back within 1 us
    begin_case("trial_counts");
    place_target(2, 0.75);
    apply_reset();
    lock_after_search(locked);
    trials = expected_trials();
    for (int code = 0; code < 8; code++) begin
      write_register(4'h5, 8'(code));
      #1000 read_register(4'h6, data);
      read_register(4'h7, high);
      held = (code == expected_result()) || (code == expected_result() + 1);
      expect_true(high[1] == held, $sformatf("code %0d held %b, expected %b", code, high[1], held));
      if (held) begin
        count = {high[0], data};
        expect_true(count >= $rtoi(model_count(code)) - 1 && count <= $rtoi(model_count(code)) + 2,
                    $sformatf("code %0d counted %0d, model %0.1f", code, count, model_count(code)));
      end
    end
    end_case();

    out_of_range_case("out_of_range_above_band_0", 3.880, 0);
    out_of_range_case("out_of_range_below_band_7", 4.120 + 7 * 0.080, 7);

    // band 0 counts about 4 off but is within reach, so the loop itself would lock
    begin_case("no_lock_while_cal_fail");
    set_bands(3.940, 0.080);
    apply_reset();
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    holds(LOCK, 1'b0, 20000.0, held);
    expect_true(held, "lock with cal_fail set");
    expect_true(cal_fail === 1'b1, "cal_fail not set");
    end_case();

    // lock time from reset and the two-window rule
    begin_case("lock_time");
    apply_reset();
    start = reset_release;
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    wait_probe(LOCK, 1'b1, 10000.0, waited);
    expect_true(waited >= 2.0 * WINDOW_NS && waited <= 2.0 * WINDOW_NS + 300.0,
                $sformatf("lock %0.0f ns after the loop closed", waited));
    expect_true($realtime - start <= 20000.0, $sformatf("lock %0.0f ns after reset", $realtime - start));
    $display("note lock_time_ns = %0.0f", $realtime - start);
    end_case();

    // an acquisition window 3 to 4 counts off delays the first lock by one window only
    begin_case("lock_after_disturbed_first_window");
    apply_reset();
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    start = $realtime;
    #300 inject(4);
    wait_probe(LOCK, 1'b1, 4.0 * WINDOW_NS, waited);
    waited = $realtime - start;
    expect_true(waited >= 3.0 * WINDOW_NS - 100.0 && waited <= 3.0 * WINDOW_NS + 300.0,
                $sformatf("lock %0.0f ns after the loop closed", waited));
    holds(LOCK, 1'b1, 4.0 * WINDOW_NS, held);
    expect_true(held, "lock dropped after the disturbed window");
    end_case();

    // loss of lock on one window
    window_offsets = '{1, -1, -1, -1, 4, 0, 0, 0};
    window_expected = '{1, 1, 1, 1, 1, 1, 1, 1};
    window_case("window_off_by_4_holds", 5);

    window_offsets = '{1, -1, -1, -1, 5, 0, 0, 0};
    window_expected = '{1, 1, 1, 1, 0, 0, 0, 0};
    window_case("window_off_by_5_loses", 5);

    window_offsets = '{-1, 1, 1, 1, -5, 0, 0, 0};
    window_expected = '{1, 1, 1, 1, 0, 0, 0, 0};
    window_case("window_off_by_minus_5_loses", 5);

    // loss of lock on the running sum
    window_offsets = '{2, 0, 0, -2, 2, 0, 0, 0};
    window_expected = '{1, 1, 1, 1, 1, 1, 1, 1};
    window_case("running_sum_2_holds", 5);

    window_offsets = '{2, 1, 0, 0, 0, 0, 0, 0};
    window_expected = '{1, 0, 0, 0, 0, 0, 0, 0};
    window_case("running_sum_3_loses", 2);

    window_offsets = '{-1, -1, -1, 0, 0, 0, 0, 0};
    window_expected = '{1, 1, 0, 0, 0, 0, 0, 0};
    window_case("running_sum_minus_3_loses", 3);

    // a loop slipping one reference cycle every 2.5 us (0.8 count a window)
    begin_case("slipping_loop");
    apply_reset();
    lock_after_search(locked);
    start = $realtime;
    forced_frequency = 4.0 * 256.0 / 256.8;
    wait_probe(LOCK, 1'b0, 5.0 * WINDOW_NS + 500.0, waited);
    expect_true(waited >= 0.0, "slipping loop still locked after five windows");
    holds(LOCK, 1'b0, 8.0 * WINDOW_NS, held);
    expect_true(held, "slipping loop declared locked again");
    end_case();

    // a band that rails 0.8 count slow from the moment the loop closes: its first
    // two windows pass for lock, which ends the time-out, so the slip shows as a loss
    begin_case("slipping_from_close");
    forced_frequency = 4.0 * 256.0 / 256.8;
    apply_reset();
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    start = $realtime;
    wait_probe(LOCK, 1'b1, 4.0 * WINDOW_NS, waited);
    expect_true(waited >= 0.0, "no first lock on the slipping loop");
    #(6.0 * WINDOW_NS + 500.0 - ($realtime - start));
    expect_true(lock === 1'b0, "slipping loop locked six windows after closing");
    holds(LOCK, 1'b0, 8.0 * WINDOW_NS, held);
    expect_true(held, "slipping loop declared locked");
    expect_true(cal_fail === 1'b0, "time-out after the first lock");
    end_case();

    // a band that never passes two windows within 1 count times out
    begin_case("timeout_without_first_lock");
    forced_frequency = 4.0 * 256.0 / 258.0;
    apply_reset();
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    wait_probe(CAL_FAIL, 1'b1, 10.0 * WINDOW_NS, waited);
    expect_true(waited >= 7.5 * WINDOW_NS && waited <= 8.0 * WINDOW_NS + 300.0,
                $sformatf("cal_fail %0.0f ns after the loop closed", waited));
    read_register(4'hD, data);
    expect_true(data[5:3] == 3'b010, $sformatf("state reads %h, expected the time-out cause", data));
    forced_frequency = 0.0;
    wait_probe(LOCK, 1'b1, 4.0 * WINDOW_NS, waited);
    expect_true(waited >= 0.0, "no lock once the band reaches");
    wait_probe(CAL_FAIL, 1'b0, 500.0, waited);
    expect_true(waited >= 0.0, "cal_fail of the time-out not cleared by the lock");
    end_case();

    // lock time-out
    begin_case("lock_timeout");
    place_target(3, 0.5);
    refuse_lock = 1'b1;
    apply_reset();
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    wait_probe(CAL_FAIL, 1'b1, 10.0 * WINDOW_NS, waited);
    expect_true(waited >= 7.5 * WINDOW_NS && waited <= 8.0 * WINDOW_NS + 300.0,
                $sformatf("cal_fail %0.0f ns after the loop closed", waited));
    expect_true(lock === 1'b0, "lock set");
    holds(PARK, 1'b0, 4.0 * WINDOW_NS, held);
    expect_true(held && cal_fail === 1'b1, "search restarted or cal_fail cleared without relock");
    end_case();

    begin_case("lock_timeout_relock");
    place_target(3, 0.5);
    refuse_lock = 1'b1;
    apply_reset();
    write_register(4'h0, 8'h02);
    wait_probe(CLOSED, 1'b1, 20000.0, waited);
    wait_probe(CAL_FAIL, 1'b1, 10.0 * WINDOW_NS, waited);
    expect_true(waited >= 0.0, "no time-out");
    wait_probe(PARK, 1'b1, WINDOW_NS + 300.0, waited);
    expect_true(waited >= 0.0, "search not repeated after the time-out");
    wait_probe(CAL_FAIL, 1'b0, 300.0, waited);
    expect_true(waited >= 0.0, "cal_fail not cleared for the repeated search");
    end_case();

    // stopped reference
    begin_case("stopped_reference");
    apply_reset();
    lock_after_search(locked);
    #500 reference_running = 1'b0;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0, "lock held with the reference stopped");
    $display("note stopped_reference_lock_fall_ns = %0.0f", waited);
    #3000 reference_running = 1'b1;
    wait_probe(LOCK, 1'b1, 5.0 * WINDOW_NS + 300.0, waited);
    expect_true(waited >= 0.0, "no lock after the reference returned");
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    begin_case("reference_lost_30us_relock");
    apply_reset();
    write_register(4'h0, 8'h02);
    lock_after_search(locked);
    #500 reference_running = 1'b0;
    start = $realtime;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0, "lock held with the reference stopped");
    wait_probe(CAL_FAIL, 1'b1, 10000.0, waited);
    expect_true(waited >= 0.0, "cal_fail not shown while the reference is missing");
    #(30000.0 - ($realtime - start)) reference_running = 1'b1;
    expect_true(park === 1'b1, "park open while the reference is missing");
    lock_after_search(locked);
    expect_true(band == 3'(nearest_band()), $sformatf("band %0d, expected %0d", band, nearest_band()));
    expect_true(cal_fail === 1'b0, "cal_fail set after the search");
    end_case();

    // relock clear: a gap after lock never re-arms the time-out
    begin_case("reference_gap_20us");
    apply_reset();
    lock_after_search(locked);
    #500 reference_running = 1'b0;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0, "lock held with the reference stopped");
    #(20000.0 - waited) reference_running = 1'b1;
    expect_true(cal_fail === 1'b0, "cal_fail set during the gap");
    wait_probe(LOCK, 1'b1, 6.0 * WINDOW_NS, waited);
    expect_true(waited >= 0.0, "no lock after the gap");
    holds(CAL_FAIL, 1'b0, 4.0 * WINDOW_NS, held);
    expect_true(held && lock === 1'b1, "cal_fail set or lock lost after the gap");
    end_case();

    // relock clear: a reference that starts 300 ns into the first trial window
    begin_case("reference_starts_in_trial");
    place_target(1, 0.25);
    reference_running = 1'b0;
    apply_reset();
    wait (dut.loop_sequencer.state == 3'd3);
    #300 reference_running = 1'b1;
    lock_after_search(locked);
    expect_true(band == 3'(nearest_band()), $sformatf("band %0d, expected %0d", band, nearest_band()));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    // relock clear: the reference pauses for 3 us, 1.8 us into the third trial
    begin_case("reference_pause_in_last_trial");
    place_target(2, 0.25);
    apply_reset();
    repeat (2) begin
      wait (dut.loop_sequencer.state == 3'd3);
      wait (dut.loop_sequencer.state != 3'd3);
    end
    expect_true(park === 1'b1, "search ended before the third trial");
    wait (dut.loop_sequencer.state == 3'd3);
    #1800 reference_running = 1'b0;
    #3000 reference_running = 1'b1;
    lock_after_search(locked);
    expect_true(band == 3'(nearest_band()), $sformatf("band %0d, expected %0d", band, nearest_band()));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    // relock clear: a pause of 100 ns leaves more than 200 edges in the window
    begin_case("short_pause_in_trial");
    place_target(3, 0.25);
    apply_reset();
    wait (dut.loop_sequencer.state == 3'd3);
    #1000 reference_running = 1'b0;
    #100 reference_running = 1'b1;
    lock_after_search(locked);
    expect_true(band == 3'(nearest_band()), $sformatf("band %0d, expected %0d", band, nearest_band()));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    begin_case("late_reference");
    reference_running = 1'b0;
    apply_reset();
    #10000;
    expect_true(cal_fail === 1'b1, "cal_fail not shown while the reference is missing");
    expect_true(park === 1'b1 && band == 3'd4, "search left its first trial without a reference");
    read_register(4'h2, data);
    expect_true(data[2] == 1'b1, "status does not show the search running");
    #15000 reference_running = 1'b1;
    lock_after_search(locked);
    expect_true(band == 3'(nearest_band()), $sformatf("band %0d, expected %0d", band, nearest_band()));
    expect_true(cal_fail === 1'b0, "cal_fail set");
    end_case();

    // reference steps of 10 %
    begin_case("reference_step_up_10_percent");
    apply_reset();
    lock_after_search(locked);
    #500 reference_period = 8.0 / 1.1;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0, "lock held after the step");
    $display("note step_up_lock_fall_ns = %0.0f", waited);
    end_case();

    begin_case("reference_step_down_10_percent");
    apply_reset();
    lock_after_search(locked);
    #500 reference_period = 8.0 / 0.9;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0, "lock held after the step");
    end_case();

    // manual mode
    begin_case("manual");
    place_target(5, 0.25);
    apply_reset();
    write_register(4'h1, 8'h05);
    write_register(4'h0, 8'h01);
    wait_probe(CLOSED, 1'b1, 3000.0, waited);
    expect_true(waited >= 0.0, "loop not closed in manual mode");
    expect_true(band == 3'd5, $sformatf("band %0d in manual mode, expected 5", band));
    holds(PARK, 1'b0, 3.0 * WINDOW_NS, held);
    expect_true(held, "park closed in manual mode");

    // the first window spans the loop closing, and lock reaches reg_clk a few cycles after its window
    wait_probe(LOCK, 1'b1, WINDOW_NS, waited);
    expect_true(waited >= 0.0, "no lock on a reachable manual band");
    read_register(4'h2, data);
    expect_true(data[2] == 1'b0, "search running in manual mode");
    write_register(4'h1, 8'h02);
    #500 expect_true(band == 3'd2 && park === 1'b0 && cp_en === 1'b1, "manual band change not followed");
    write_register(4'h0, 8'h00);
    wait_probe(PARK, 1'b1, 1000.0, waited);
    expect_true(waited >= 0.0, "no search after manual was cleared");
    lock_after_search(locked);
    expect_true(band == 3'd5, $sformatf("band %0d after the search, expected 5", band));
    end_case();

    // watchdog at both ends of the reg_clk range
    begin_case("watchdog_reg_clk_5mhz");
    reg_half_period = 100.0;
    apply_reset();
    lock_after_search(locked);
    holds(LOCK, 1'b1, 30000.0, held);
    expect_true(held, "lock dropped with clk_logic running");
    vco_stopped = 1'b1;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0, "lock held with clk_logic stopped");
    $display("note watchdog_5mhz_lock_fall_ns = %0.0f", waited);
    end_case();

    begin_case("watchdog_reg_clk_50mhz");
    apply_reset();
    lock_after_search(locked);
    holds(LOCK, 1'b1, 10000.0, held);
    expect_true(held, "lock dropped with clk_logic running");
    vco_stopped = 1'b1;
    wait_probe(LOCK, 1'b0, 2000.0, waited);
    expect_true(waited >= 0.0, "lock held with clk_logic stopped");
    end_case();

    begin_case("loss_of_lock_reg_clk_5mhz");
    reg_half_period = 100.0;
    apply_reset();
    lock_after_search(locked);
    #500 reference_running = 1'b0;
    wait_probe(LOCK, 1'b0, 10000.0, waited);
    expect_true(waited >= 0.0 && waited <= 3000.0, $sformatf("lock fell %0.0f ns after the reference stopped", waited));
    end_case();

    // recal
    begin_case("recal");
    apply_reset();
    lock_after_search(locked);
    write_register(4'h0, 8'h08);
    read_register(4'h2, data);
    expect_true(data[2] == 1'b1, "status does not show the search after recal");
    wait_probe(PARK, 1'b1, 1000.0, waited);
    expect_true(waited >= 0.0, "no search after recal");
    lock_after_search(locked);
    read_register(4'h2, data);
    expect_true(data[2] == 1'b0 && data[6:4] == band, $sformatf("status %h after the search", data));
    end_case();

    // frequency monitor
    begin_case("frequency_monitor");
    apply_reset();
    lock_after_search(locked);
    repeat (4) next_window_boundary();
    #500 read_frequency(count);
    expect_true(count == 256, $sformatf("locked count reads %0d", count));
    #300 inject(2);
    next_window_boundary();
    #1000 read_frequency(count);
    expect_true(count == 258, $sformatf("count reads %0d after 2 added edges", count));
    end_case();

    // quadrature monitor
    for (int setting = 0; setting < 2; setting++) begin
      begin_case(setting == 0 ? "monitor_skew_plus" : "monitor_skew_minus");
      skew_steps   = (setting == 0) ? 3.25 : -6.5;
      offset_steps = (setting == 0) ? 2.5 : -3.0;
      port_steps   = (setting == 0) ? 1.5 : -0.75;
      apply_reset();
      #2000;
      expect_true(qmon_en === 1'b0, "qmon_en high before a measurement");
      strobe_count       = 0;
      monitor_violations = 0;
      write_register(4'h0, 8'h04);
      read_register(4'h0, data);
      expect_true(data[2] == 1'b1, "control does not read busy after the start");
      read_register(4'h2, data);
      expect_true(data[3] == 1'b1, "status does not read busy after the start");
      start = $realtime;
      do begin
        #1000 read_register(4'h0, data);
      end while (data[2] && $realtime - start < 40000.0);
      expect_true(data[2] == 1'b0, "measurement did not finish");
      expect_true(qmon_en === 1'b0, "qmon_en high after the measurement");
      expect_true(strobe_count == 20, $sformatf("%0d strobes, expected 20", strobe_count));
      expect_true(monitor_violations == 0, $sformatf("%0d settling violations", monitor_violations));
      for (int conversion = 0; conversion < 4; conversion++) begin
        read_register(4'(9 + conversion), data);
        count = $rtoi($floor(detector_level(conversion[1], conversion[0])));
        expect_true(data == 8'(count), $sformatf("conversion %0d reads %0d, expected %0d", conversion, data, count));
      end
      read_register(4'h8, data);
      expect_true($itor($signed(data)) / 4.0 - skew_steps <= 1.0 && $itor($signed(data)) / 4.0 - skew_steps >= -1.0,
                  $sformatf("skew reads %0d quarter steps for %0.2f steps", $signed(data), skew_steps));
      $display("note monitor_reading_quarter_steps = %0d for %0.2f", $signed(data), skew_steps);
      end_case();
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
