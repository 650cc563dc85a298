# Register file: writes lost just after reset

The reg_clk domain leaves reset two reg_clk cycles after rst_n rises, through its own reset synchroniser. The sequence testbench wrote the band register and control bits in those two cycles, and the writes were lost, so the manual case ran on band 0 and the relock cases never repeated the search.

The host must wait at least three reg_clk cycles after rst_n rises before its first write. The testbench's reset task now does so.
