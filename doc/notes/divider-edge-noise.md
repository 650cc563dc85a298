# Divider and reference edge noise

The timing noise that the feedback divider adds to fb, and that refbuf adds to ref_buf, and the detector's own noise on the pump's charge time are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so `scripts/noise_edges.py` measures how far the edge at the phase detector moves for a charge injected into each node on its path, and takes the noise current of those nodes from .noise at bias points frozen along their transitions. `divider_phase_noise(corner, offsets)` and `refbuf_phase_noise(corner, offsets)` return the one-sided phase density `s_phi` (rad^2/Hz) of the 125 MHz rising edge of fb and of ref_buf, the rms jitter per edge of the white part (`jitter_s`) and the terms of each node. `pfd_phase_noise(corner, offsets)` returns the same figures for pfd_tspc (section Detector). The divider's answer also holds `s_shared`, the part that comes through vbn from bias_cgm. Bench `noise` multiplies them by N^2 |T|^2 of the loop.

## Edge path

tspc_div16 is a ripple counter. Each flop is clocked by the buffered output of the one before it, and only the first by the halved clock, so no flop retimes fb and the noise of every flop and buffer reaches the fb edge. cml2cmos is a resistively loaded CML stage followed by a chain of inverters behind AC-coupled inputs, with a weak latch between its two sides. The rising fb edge is traced back through the reference transient, each node's edge being the last one before the edge it feeds. yb crosses after ya, which it only holds through the latch, so its nearest edge is taken.

| Link | Node | Cell | Edge on the path | Same edge every |
|---|---|---|---|---|
| ck | ck_p, ck_n | div_inbuf | differential crossing | 1 ns |
| half_cml | half_p, half_n | div2_cml | differential crossing | 1 ns |
| pre | pre_p, pre_n | cml2cmos | differential crossing | 1 ns |
| xa, xb, yb, ya | inner nets | cml2cmos | inverter outputs | 1 ns |
| half | half | cml2cmos | rising | 1 ns |
| q1, c2 | inner nets | tspc_div16 | q1 falling, c2 rising | 2 ns |
| q2, c3 | inner nets | tspc_div16 | q2 falling, c3 rising | 4 ns |
| q3, c4, n42, q4, qb | inner nets | tspc_div16 | q3 falling, c4 rising, n42 falling, q4 rising, qb falling | 8 ns |
| fb | fb | tspc_div16 | rising | 8 ns |
| pad | refpad | bench | rising | 8 ns |
| ref_buf | ref_buf | refbuf | rising | 8 ns |

The CML stages switch at every VCO cycle, but an edge of theirs reaches fb only when it starts the one half edge that ends in a falling q1, and so on down the counter. The last column gives how often an edge with the same effect recurs. Only those edges are kicked. div_inbuf and div2_cml are kicked and held at their ports alone, because their inner nets change name once they are extracted. cml2cmos and tspc_div16 are kicked and held by their schematic net names (xdiv.xconv.xa, xdiv.xdiv16.q1 and so on), and the functions stop with an error if these cells are ever netlisted without them.

## Benches

The divider runs as in the model bench: the subcircuit divider on four tanks driven at 4.000 GHz around vdd/2 (the I and Q tank pairs), with the tank capacitance less the measured tank load of the buffers, bias_cgm on vbn, 10 fF on fb and 20 fF on clk_logic. The tank stands for the VCO and its noise stays there. refbuf is driven as in the detector bench, from a pulse with 100 ps edges through 50 ohm and 1 pF of pad, and loads ref_buf with pfd_tspc and its pump, fb reaching the detector 150 ps after ref. The only other bench sources are the kicks and the sources that hold nodes for .noise.

## Sensitivity

Two transients of each bench run with method=trap: an unkicked one to trace the path, and a kicked one of 32 periods (refbuf 24) after three (refbuf two) periods of start-up. The step is 4 ps for the divider and 20 ps for refbuf. A kick is a triangular current pulse of 4 ps base from a bench source into one node, 0.2 to 1 fC on the divider nodes and 20 fC on the pad. Each kick is read as the shift of the next node's edge less the shift of the node's own input edge, against the unkicked run carried on by whole periods. This reads several kicks in one period, and it removes what earlier kicks and the slow settling of vbn leave on both edges. Two nodes next to each other on the path are never kicked on the same edge. The shift of an edge goes on to fb unchanged, since every later stage is driven by that edge alone.

The AC-coupled input of cml2cmos carries part of an edge's shift into the next three half edges (a kick on xa that moved half by -3.6 ps moved the following half edges by +0.5, +0.6 and +0.2 ps at ss). The links ahead of half are therefore read at half, are kicked at most once in 2 ns, and are kicked from the node's previous edge to the half edge, because their slow nodes act until then.

| Item | Value |
|---|---|
| kicks, ck and half_cml | 20 each, p and n alternating |
| kicks, cml2cmos nodes | 12 to 16 each (pre 14, p and n alternating) |
| kicks, every tspc_div16 node and half | 14 each |
| kicks, ref_buf | 12 |
| kicks, pad | 8 |
| kick window, CMOS nodes | from 10 % of the swing less 10 ps to the next node's edge plus 3 ps |
| sensitivity | seconds of edge shift per coulomb, signed, advance negative |

## Device noise

The reference run writes every held node. At 12 bias points along each link's window the noise deck holds the path nodes, the tank nodes, vbn, the AC-coupled gates of cml2cmos (ga, gb) and the dynamic nodes of the flops (n11 to n41) at their transient voltages with DC sources. The noise current of a path node is the current through its source, sensed by a CCVS of 1 ohm and swept from 1 kHz to 10 GHz. For the two CML pairs the difference of the two currents is swept as well, which gives their correlation. ngspice 45 on this machine is built with KLU but selects Sparse 1.3 unless `.options klu` is given. The noise deck sets `.options sparse` and stops with an error unless its log reads "Using SPARSE".

The white level of each spectrum is its median from 300 MHz to 1.5 GHz, and what lies above it at lower frequencies is the slow part (mostly flicker noise).

vbn feeds every CML tail, and its noise moves all of them together. It is therefore held at the bias points and counted once, as a slow term of its own. The unkicked run goes on for five periods after the traced edge with a 2 uA current step into vbn, and the shift of the fb edge against the voltage vbn has reached at that edge gives the sensitivity. A separate .noise of v(vbn), with bias_cgm loaded by the divider, gives its density (143 nV/rtHz at 100 kHz at ss).

## Combination

With h(t) the sensitivity and S_i(t) the one-sided white noise current density at the bias point, the current has the autocorrelation S_i/2 times a delta, so the variance of one edge is

sigma^2 = sum over links of the integral of h(t)^2 S_i(t) / 2 dt

and for a CML pair h_p^2 S_p + h_n^2 S_n + 2 h_p h_n Re S_pn takes the place of h^2 S_i. The detector samples one edge per reference period, so the phase (2 pi f_ref) x of white edges spreads its variance evenly from 0 to f_ref/2:

S_phi,white = (2 pi f_ref)^2 sigma^2 / (f_ref / 2) = 8 pi^2 f_ref sigma^2

which is -163.1 dBc/Hz for 100 fs at 125 MHz. The slow part hardly changes across one edge, so its amplitude adds coherently over the window, at each .noise frequency f below f_ref/2:

S_phi,slow(f) = (2 pi f_ref)^2 sum over links of (integral of h(t) sqrt(S_slow(t, f)) dt)^2

interpolated on logarithmic scales to the offsets asked for, plus (2 pi f_ref)^2 times the vbn sensitivity squared times the vbn density. Links are added as uncorrelated.

## Results

Estimates from simulated sensitivities and device noise, at the schematic netlists. Jitter is rms per edge from the white part. L is 10 log10(S_phi / 2) of the 125 MHz edge.

| Item | ss | tt |
|---|---|---|
| div_inbuf (fs) | 234 | 143 |
| div2_cml (fs) | 613 | 515 |
| cml2cmos (fs) | 375 | 269 |
| tspc_div16 (fs) | 347 | 244 |
| fb (fs) | 831 | 647 |
| fb, L white floor (dBc/Hz) | -144.7 | -146.9 |
| fb, L at 10 kHz, 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -129.8, -137.4, -142.5, -144.2 | -130.2, -138.1, -143.9, -146.1 |
| vbn sensitivity of fb (ps/mV) | -0.32 | -0.48 |
| ref_buf (fs) | 69 | 70 |
| ref_buf, L white floor (dBc/Hz) | -166.3 | -166.2 |
| 50 ohm source, apart (fs) | 7.3 | 4.2 |
| CPU time of both functions (s) | 175 | 173 |

div2_cml leads at both corners, and within tspc_div16 the last flop (c4, n42 and q4, 125 to 156 fs each at ss) does. Below about 1 MHz the slow part of the divider exceeds the white floor, and half_cml, xa, xb, ya and vbn give most of it.

## Approximations

- Bias points are frozen. div2_cml can be held at its ports only, and at some bias points its master latch then settles at its balanced point instead of the state it holds in the transient, which raises the noise at half_p and half_n. Holding the latch nodes at their transient voltages in a development run lowered the div2_cml term at ss from 613 to 466 fs (fb from 831 to 730 fs) and its slow part at 100 kHz from 172 to 54 as/rtHz. With 8 bias points instead of 12 the term read 360 fs, since fewer of them fell where the latch balances. The div2_cml term is therefore high by about 30 % and uncertain by as much.
- The AC-coupled gates of div_inbuf are inner nets and settle balanced at every bias point. This is right at the crossing, where the sensitivity is largest, and high away from it.
- The dynamic nodes of the flops are held, which drops the little noise of their off devices. The rising q4 is made by discharging n42, so n42 is a link of its own.
- A kick after the next node's crossing moves only that node's tail, which the reading leaves out. The kick offsets are taken in a fixed random order, so that such a tail does not always fall on the same offsets of the next link.
- The slow part of each link is summed over its window alone and without sign. For the links ahead of the AC-coupled input of cml2cmos this is an upper estimate, because the coupling removes a slow level shift. A constant 1 uA into half_p moved fb by 0.07 ps, against 1.8 ps for the kick sensitivity summed over the window (xa 0.8 against 2.5 ps).
- Halving every kick changed the white jitter of fb by 4 % at ss (the CML and cml2cmos links by up to 17 %, the flops by 1 %). A 3 ps step instead of 4 ps changed the flop terms by up to 3 %.
- The memory of the AC-coupled input of cml2cmos adds about 5 % to the variance of the links ahead of it, which is left out.
- The 50 ohm source belongs to the reference. Its noise is held apart and returned as `source_jitter_s`, outside `s_phi`.
- The loads of fb (10 fF and tspc_div2) and of ref_buf (the detector) add no noise of their own.

## Detector

pfd_tspc sets how long the pump's sources flow. The up source flows while upb is low and the down source while dn is high, so the figure that matters is the charge time, the width of the upb pulse less the width of the dn pulse in each cycle. A shift of either rising edge changes it one for one, as a shift of the input edge would, while a shift of the shared reset moves both falling edges and cancels. The noise on the charge time is therefore the detector's noise referred to a reference edge, and it passes through N^2 |T|^2 like the reference buffer.

The bench drives ref and fb through 1 kohm from pulses with 60 ps edges at 1 GHz, fb 80 ps after ref so that dn launches the reset, with the pump and bias_cgm as the load and the pump output held at vdd/2. The period is shorter than the loop's 8 ns only to keep the kicked run short. The detector's nodes are all at rest long before the next edge, and dn rises 84 ps after upb falls and stays high for 188 ps at ss, as in the loop.

| Item | Value |
|---|---|
| nodes kicked and held | the 25 nets of pfd_tspc, outputs included |
| kick window | each full swing of the net in one settled cycle, from 10 % of the swing less 10 ps to 90 % plus 5 ps |
| nets inside a stack (stack, tail and reset stack nodes) | kicked over the swings of the net that the stack drives |
| kicks | 4 a window, 0.3 fC (1 fC on up, upb, dn and dnb), one a cycle in a fixed random order |
| time step | 10 ps maximum, method=trap |
| bias points | 8 along each window, every net and both inputs held |

Each kick is read as the change of the charge time of its cycle against the unkicked run's settled cycle, which also removes a drift common to all four edges. The white variance adds over nets and windows as for the edges above. The slow part of one net is the same current in all of its windows, so the windows' weights add with their signs before they are squared. Nets are added as uncorrelated.

A development run with a 4 ps step and 5 kicks a window gave 435 fs rms a cycle for the white part at ss, against 413 fs with the settings in the table, which take 54 s in place of 143 s. The dynamic nodes hold_up and hold_dn have the largest peak sensitivity (18 ps/fC) over a narrow window, and their terms (20 to 60 fs) moved most between the two runs. The input devices' noise on ref and fb is held and not counted, and the load of the pump adds no noise of its own here, since the pump's noise is a source of its own in the budget.

