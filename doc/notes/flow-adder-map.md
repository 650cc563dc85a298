# Logic flow: setup missed with the kit's adder map

The first run of the OpenROAD flow on the logic missed setup at the slow corner (ss, 100 °C, 1.60 V) with the 5% derate. After global routing the worst clk_logic path was 1.16 ns short, from window_count's window_start through the elapsed subtraction and the sequencer's comparisons into trial_counts and cal_fail. Timing repair after the clock tree and after global routing upsized 430 cells and could not close it.

The sky130hd platform maps every adder onto the kit's full-adder cells, so the subtraction and the count comparisons became ripple chains of fa_1 cells at about 0.9 ns each at that corner. The flow configuration now clears ADDER_MAP_FILE, so Yosys and ABC build the carry logic from gates. In synthesis alone this moved the worst clk_logic path at the slow corner from 1.62 ns short to 4.65 ns of slack, for 3.7% more cell area, and the next flow run ended with 2.44 ns of setup slack at the slow corner on the extracted layout.
