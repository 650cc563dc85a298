`timescale 1ns/1ps

// vlnggen reorders the ports of the top module, so d_cosim sees exactly one
// input vector and one output vector. The output stays within 32 bits because
// the d_cosim shim tests each bit with a 32-bit shift.
module qmon_bench_cosim (
    input  wire [3:0]  din,
    output wire [29:0] dout
);

  // Run at 500 MHz. The monitor's filter tracks for 30 ns after each switch (24 ns
  // after the enable) and settles a 35-step reversal to a tenth of a step in about
  // 18 ns at tt; the ladder tap settles in the 8 ns after each code. The bench checks
  // both before every hold and strobe and fails a run that has not settled.
  monitor_sequencer #(
      .ENABLE_CYCLES(12),
      .SWITCH_CYCLES(15),
      .CODE_CYCLES(4),
      .STROBE_CYCLES(3)
  ) monitor (
      .clk(din[3]),
      .rst_n(din[2]),
      .start(din[1]),
      .qmon_out(din[0]),
      .qmon_en(dout[29]),
      .qmon_chop(dout[28]),
      .qmon_exchange(dout[27]),
      .qmon_code(dout[26:22]),
      .qmon_strobe(dout[21]),
      .busy(dout[20]),
      .codes({dout[19:15], dout[14:10], dout[9:5], dout[4:0]}),
      .skew()
  );

endmodule
