# pfd_tspc: reset pulse too long and different on up and dn

The first sizing gave output pulses of about 250 ps at zero phase offset, against the 120 to 200 ps target. Most of the loop delay was in the NOR with its two series PMOS of 1 µm, in the 1 µm PMOS that pulls the output up after hold is cleared, and in the output stage, where cross-coupled inverters of almost the drivers' size slowed both edges to about 115 ps. Wider NOR PMOS, a 3 µm output pull-up, a faster clear of hold, a delay chain skewed towards the reset edge and minimum-size cross-coupled inverters bring the pulse to about 160 ps at tt.

After that, the minimum up pulse (fb leading) was 20 ps longer than the minimum dn pulse (ref leading). The NOR's PMOS stack had up_n at the supply end and dn_n at the output end, so the reset started later when up_n arrived last. The NOR now has two parallel stacks in opposite order, and both minimum pulses are 158 ps at tt.
