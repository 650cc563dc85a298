# qmon_swap: clock edges through the swap cells

The first swap cell buffered each input with a two-input NAND (0.84 µm devices, gated by qmon_en) and then passed it through a crossbar of transmission gates. With two layers of these cells, one for the chop and one for the exchange, the chop output swung only from 0.05 to 0.96 V at tt and the exchange layer never switched, so the Gilbert cell saw no clock. A 1 µm pfet charges 10 fF with a time constant of about 50 ps in this process, which is too slow for a 125 ps half period.

Tristate inverters in both layers, and bare transmission gates in both layers, were also too slow. Two gates in series, each node loaded by the junctions of four gates, gave an Elmore delay of about 80 ps, and the exchange output swung only from 0.2 to 1.3 V. A single chop layer followed by tristate muxes for the exchange worked at tt but not at ss, where the mux outputs swung only from 1.28 to 1.63 V.

The swap cell is now a bare crossbar of transmission gates (1 µm nfet, 2 µm pfet) with an enable that opens all four gates. Four cells form one layer between the clock buffers and the Gilbert port buffers, a direct pair that conducts while qmon_exchange is low and an exchanging pair that conducts while it is high. Every clock passes exactly one closed gate and one inverter before the cores, in every state, and the port buffers switch rail to rail at tt and ss in the detector testbench.
