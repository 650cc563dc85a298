# qmon_gilbert: exchange mux

The exchange was first built from and-or-invert gates, one per Gilbert port. In their pull-up, the pfet of the unselected clock sits in parallel with a select pfet that is on, so the other clock changes the strength of the rising edge. The slope came out at 2.9 mV/deg with the exchange low and 3.9 mV/deg with it high, with offsets of −13 and −23 mV at tt.

Tristate-inverter muxes with the select devices next to the output removed the interaction, and both exchange states read 3.05 mV/deg with less than 0.1 mV of offset at tt. At ss the stacked devices were too slow, and the slope fell to about a third of its tt value.

The exchange is now done in the swap cells, by enabling either the direct or the exchanging pair of cells (see the note on the swap cell edge rate). The Gilbert cell decodes the two enables from qmon_en and qmon_exchange.
