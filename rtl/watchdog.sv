module watchdog #(
    parameter int HEARTBEAT_BITS = 5,
    parameter int TIMEOUT_CYCLES = 40
) (
    input  logic clk_logic,
    input  logic clk_logic_rst_n,
    input  logic reg_clk,
    input  logic reg_rst_n,
    output logic expired
);

  logic [HEARTBEAT_BITS-1:0] divider;
  logic                      heartbeat_sync;
  logic                      heartbeat_previous;
  logic [5:0]                idle_cycles;

  // the heartbeat toggles every 32 clk_logic cycles (512 ns), slow enough to be
  // seen at the 5 MHz floor of reg_clk, and 40 reg_clk cycles cover one toggle
  // even at 50 MHz with clk_logic at the bottom band
  always_ff @(posedge clk_logic or negedge clk_logic_rst_n) begin
    if (!clk_logic_rst_n) divider <= '0;
    else divider <= divider + 1'b1;
  end

  bit_synchronizer heartbeat_synchronizer (
      .clk(reg_clk),
      .rst_n(reg_rst_n),
      .d(divider[HEARTBEAT_BITS-1]),
      .q(heartbeat_sync)
  );

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      heartbeat_previous <= 1'b0;
      idle_cycles        <= '0;
      expired            <= 1'b0;
    end else begin
      heartbeat_previous <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_previous) begin
        idle_cycles <= '0;
        expired     <= 1'b0;
      end else if (idle_cycles == 6'(TIMEOUT_CYCLES - 1)) begin
        expired <= 1'b1;
      end else begin
        idle_cycles <= idle_cycles + 6'd1;
      end
    end
  end

endmodule
