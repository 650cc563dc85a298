`timescale 1ns/1ps

// vlnggen reorders the ports of the top module, so d_cosim sees exactly one
// input vector and one output vector. The output stays within 32 bits because
// the d_cosim shim tests each bit with a 32-bit shift.
module qmon_bench_cosim (
    input  wire [3:0]  din,
    output wire [29:0] dout
);

  // Run at 500 MHz with waits of 300 ns after enable and after each switch and
  // 26 ns after each code. The detector filter settles with 45 ns and the ladder
  // tap with 5.5 ns, so a step of 70 codes on the filter and 8 codes on the
  // ladder are both within 0.1 code at the strobe. The bench checks both before
  // every strobe and fails a run that has not settled.
  monitor_sequencer #(
      .ENABLE_CYCLES(150),
      .SWITCH_CYCLES(150),
      .CODE_CYCLES(13),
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
