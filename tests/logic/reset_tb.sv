`timescale 1ns/1ps

module reset_tb;

  logic       rst_n = 1'b0;
  logic       clk_logic = 1'b0;
  logic       ref_buf = 1'b0;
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

  always #8 clk_logic = ~clk_logic;
  always #4 ref_buf = ~ref_buf;
  always #10 reg_clk = ~reg_clk;

  int unknown;

  function automatic int count_unknown(input logic [63:0] value, input int width);
    int total = 0;
    for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) total++;
    return total;
  endfunction

  task automatic check_outputs();
    unknown += count_unknown({61'd0, band}, 3);
    unknown += count_unknown({63'd0, park}, 1);
    unknown += count_unknown({63'd0, cp_en}, 1);
    unknown += count_unknown({63'd0, qmon_en}, 1);
    unknown += count_unknown({63'd0, qmon_chop}, 1);
    unknown += count_unknown({63'd0, qmon_exchange}, 1);
    unknown += count_unknown({59'd0, qmon_code}, 5);
    unknown += count_unknown({63'd0, qmon_strobe}, 1);
    unknown += count_unknown({63'd0, lock}, 1);
    unknown += count_unknown({63'd0, cal_fail}, 1);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      repeat (2) @(posedge reg_clk);
      #1 unknown += count_unknown({56'd0, reg_rdata}, 8);
    end
  endtask

  // outputs are counted once with rst_n held low and once after it rises
  initial begin
    unknown = 0;
    #200 check_outputs();
    rst_n = 1'b1;
    #2000 check_outputs();
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
