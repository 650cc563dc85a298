# loop: preset dropped by the operating point

The first full-loop runs started with vctrl at 0 V instead of the 1.07 V preset. The operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice then fell back to its transient operating point, which ignores every .ic without a warning. The runs went on from the natural state with the filter discharged.

Removing blocks one at a time showed two causes. The detector's TSPC nodes are dynamic, so with both clocks low the operating point has no unique state, and the pump's dump buffer and replica loop converge poorly with the output held away from their own solution. An .ic on the detector's reset state and a preset of the pump's dump node equal to vcp let the operating point converge by gmin stepping at tt and ss and by source stepping at ff. The dump node is now preset by the same bench switch as the filter nodes (see the note "loop: .ic with a parameter expression").

Because a dropped .ic is silent, every run of the loop decks now checks that vctrl starts at its preset and quits with an error otherwise.
