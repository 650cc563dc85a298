# pfd_tspc: output did not hold while the clock was low

The first flip-flop drove its active-low output (up_n, dn_n) from a NAND of the clock and the hold node, with a PMOS gated by the clock in parallel with the one gated by hold. The output therefore returned high as soon as the clock fell, so up could never last longer than half a reference period. The phase characteristic looked correct within ±2 ns, but frequency detection failed. With fb at 120 MHz against ref at 125 MHz, up carried only 52% of the pulse charge over one beat, against 96% after the fix.

The clocked PMOS was removed. The output is now pulled up only by the PMOS gated by hold, which turns on when the reset clears hold, and it is held dynamically while the clock is low. The longest dynamic hold is half a reference period (4 ns), which is short against leakage at 125 °C.
