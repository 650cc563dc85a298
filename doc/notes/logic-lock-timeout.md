# Logic: lock time-out re-armed by a loss of lock

The sequencer counted its eight-window lock time-out from every loss of lock as well as from the band choice, and it never declared lock while cal_fail was set. In a run of the RTL with relock clear, the reference stopped for 20 us after lock and came back. The loop reacquired on its band (256 counts a window), but the time-out had expired during the gap, so lock stayed low and cal_fail high until reset. The new case reference_gap of bench `logic` shows the same on the RTL before the fix: cal_fail set 18 us into the gap and no lock after the reference returned.

The time-out is now armed only from the band choice, or from entering manual mode, to the first lock. It is not armed when the chosen band is out of reach, which is its own cause of cal_fail. Lock is held back only by that cause, and a lock declared after the time-out clears the cal_fail that the time-out set. The causes read in register 0xD (bit 3 out of reach, bit 4 time-out, bit 5 no reference during the search). With relock set, a time-out or a band out of reach still restarts the search at the next window end.

After the fix, reference_gap clears lock 1.0 us after the reference stops, keeps cal_fail low through the gap, and locks again 8.5 us after the reference returns, without a search.

A loop that slips from the moment it closes passes two windows within 1 count, so it locks once and then loses lock on the running sum. The time-out has ended by then, so that loop shows lock low with cal_fail clear, as the slip case of the bench already required. The unit testbench case slipping_from_close was changed to expect this, and timeout_without_first_lock checks the time-out on a loop that never passes two windows, its cause bit and its clearing by a later lock.
