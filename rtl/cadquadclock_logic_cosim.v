`timescale 1ns/1ps

// vlnggen reorders the ports of the top module, so d_cosim sees exactly one
// input vector and one output vector
module cadquadclock_logic_cosim (
    input  wire [17:0] din,
    output wire [23:0] dout
);

  cadquadclock_logic logic_core (
      .rst_n(din[17]),
      .clk_logic(din[16]),
      .ref_buf(din[15]),
      .reg_clk(din[14]),
      .reg_wr(din[13]),
      .reg_addr(din[12:9]),
      .reg_wdata(din[8:1]),
      .qmon_out(din[0]),
      .band(dout[23:21]),
      .park(dout[20]),
      .cp_en(dout[19]),
      .qmon_en(dout[18]),
      .qmon_chop(dout[17]),
      .qmon_exchange(dout[16]),
      .qmon_code(dout[15:11]),
      .qmon_strobe(dout[10]),
      .reg_rdata(dout[9:2]),
      .lock(dout[1]),
      .cal_fail(dout[0])
  );

endmodule
