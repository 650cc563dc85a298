# Sequencer: first lock held back by the acquisition window

The first sequencer declared lock only when the last two windows were within 1 count and the running sum of the last four windows was within 2. The sum then still held the window in which the loop acquired, so an acquisition window 3 counts off kept lock back until it had left the sum. In the testbench case `lock_after_disturbed_first_window` lock came 8.5 us after the loop closed instead of 6.1 us.

The first lock after the loop closes now needs only the two windows within 1 count, and the older windows are dropped from the sum when it is declared. A lock after a loss still needs the sum within 2 as well, so a loop slipping 0.8 count a window never gets lock back (cases `slipping_loop` and `slipping_from_close`).
