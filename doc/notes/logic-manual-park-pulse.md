# Logic: park pulse on entering manual mode

In case `manual` of the logic bench, manual and band code 6 are written 0.4 us after rst_n rises, well inside the sequencer's 64-cycle bias wait. At the end of that wait park was still asserted for one clk_logic cycle (15 ns) with band 4, and only the next cycle entered manual mode with band 6. The sequencer starts the band search when the bias wait ends and leaves it for manual mode only in the following cycle, because it enters manual mode only from states other than the bias wait.

Through the park divider's 1 kohm and the 70 pF that C1 then had, such a pulse moves the C1 node by roughly 30 mV from 1.07 V toward 0.9 V, which a loop held in manual mode should not see.

Fix: the last cycle of the bias wait now enters manual mode when manual is set, instead of starting the search (rtl/sequencer.sv, enter_manual). The manual case also waits up to one window for lock, which reaches the reg_clk domain through its synchroniser.

Before the fix, in a copy of the logic, letting the last cycle of the bias wait enter manual mode when manual is set, instead of starting the search, made all 21 cases of the bench pass. With that change the planted nearer-trial bug then failed band_3_4, reference_stop and reference_loss_relock.

After the fix, bench `logic` (signoff sim, tt) passed all 21 cases, manual included, and again after the filter was resized.
