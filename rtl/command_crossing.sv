module command_crossing (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       manual_in,
    input  logic       relock_in,
    input  logic [2:0] band_in,
    input  logic [2:0] trial_select_in,
    input  logic       start_toggle,
    input  logic       recal_toggle,
    output logic       manual,
    output logic       relock,
    output logic [2:0] band,
    output logic [2:0] trial_select,
    output logic       start,
    output logic       recal,
    output logic       start_seen,
    output logic       recal_seen
);

  logic [2:0] band_sync;
  logic [2:0] band_previous;
  logic [2:0] select_sync;
  logic [2:0] select_previous;
  logic       start_sync;
  logic       recal_sync;

  bit_synchronizer #(.WIDTH(10)) synchronizer (
      .clk(clk),
      .rst_n(rst_n),
      .d({manual_in, relock_in, band_in, trial_select_in, start_toggle, recal_toggle}),
      .q({manual, relock, band_sync, select_sync, start_sync, recal_sync})
  );

  assign start = start_sync ^ start_seen;
  assign recal = recal_sync ^ recal_seen;

  // the bits of a new code can arrive a cycle apart, so a code is taken only
  // once it has held for two cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_previous <= '0;
      band          <= '0;
      select_previous <= '0;
      trial_select  <= '0;
      start_seen    <= 1'b0;
      recal_seen    <= 1'b0;
    end else begin
      band_previous <= band_sync;
      if (band_sync == band_previous) band <= band_sync;
      select_previous <= select_sync;
      if (select_sync == select_previous) trial_select <= select_sync;
      start_seen <= start_sync;
      recal_seen <= recal_sync;
    end
  end

endmodule
