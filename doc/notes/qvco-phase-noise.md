# QVCO phase noise from the impulse sensitivity function

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise of the free-running QVCO is an estimate. `scripts/noise_qvco.py` builds it from the impulse sensitivity function (ISF) of each tank node, measured with charge kicks in a transient, and from the device noise that .noise gives at bias points taken along one cycle. `qvco_phase_noise(corner, code, vctrl, offsets, decay=None)` returns a dictionary of the figures below. Bench `noise` calls it at the lock point and at both ends of the control window, and shapes s_phi with the loop at each. Every failed run, missing or unreadable file, failed fit or failed linearity check raises BenchError, and progress goes to stderr.

| Key | Meaning |
|---|---|
| offsets | offset frequencies asked for (Hz) |
| s_phi | one-sided phase noise PSD of the I output (li_p - li_n) in rad^2/Hz, with L = 10 log10(s_phi / 2) |
| s_white | its white part, from noise at the oscillation frequency |
| s_flicker, s_baseband | the flicker and the white noise at low frequency, through the ISF mean and the slow mode |
| s_shared | the part of s_phi that comes from the devices of bias_cgm |
| s_flicker_isf_only | the flicker part without the slow mode |
| frequency | oscillation frequency of the unkicked run (Hz) |
| isf_rms, isf_dc | rms and mean of the ISF of each tank node (rad/C) |
| kick_node, kick_phase, kick_isf | node, phase (rad) and ISF (rad/C) of every kick |
| linearity | step of the half kick over that of the full kick |
| pushing_fast, pushing_slow, slow_decay | fast frequency shift a, slow part b (rad/s per A) and tau (s) of the DC step run |
| white_psd | PSD of y at each of the 12 phases ((rad/s)^2/Hz) |
| white_shares | largest shares of the white part, by device |

## Bench

The QVCO is the one of the model benches: bias_cgm, the band bits from sources, vctrl held by a source at the lock point, the coil pi models (2 nH, Q of 10 at 4 GHz) and the measured tank load of the divider and clock buffers on every tank node. Both cores are netlisted from the corner's qvco_core with every internal node brought out as a port, so that the noise deck can bias them. The bench sources stand for nothing in the IP. They are the kicks, a DC current step, the sources that hold the tank nodes during .noise and the feeds that set the internal nodes.

## Impulse sensitivity

Three transients of the same deck run with method=trap and a 1.25 ps step (200 steps a cycle), each 122 ns long. The first has no kicks and the second has 25. After 20 ns of start-up from the usual tank .ic, a kick comes every 16 cycles. Each is a 4 fC current pulse (1 ps edges, 3 ps flat) from a bench source into one tank node. Six kicks go to each of li_p, li_n, lq_p and lq_n at phases spread evenly over the cycle, and the second kick, of 2 fC, repeats the first one's phase to check linearity. The phase is taken from the I tank's zero crossings against those of the unkicked run, rising with rising and falling with falling.

A kick upsets the amplitude and the I/Q phase, which relax with a time constant near 1.1 ns. Each kick also excites the slow mode described below, which shifts the frequency for far longer and adds up over the run. Its share of each kick, b q (1 - exp(-t/tau)) with b and tau from the DC step run, is taken off the phase difference first. What is left after each kick is fitted, from 1 ns after the kick to the next one, by a level, a slope and one decaying exponential whose time constant is searched between 0.4 and 4 ns. The step is the fitted level at the kick less the previous line carried to the same time. Gamma(theta) in rad/C is the step over the charge, with advance positive, and theta is the kick's phase after the rising crossing of li_p - li_n. The six samples of each node are fitted with a mean and two harmonics. Nothing is taken from the symmetry of the two cores.

Given a time constant `decay` from an earlier run, the function runs a shorter set for the ends of the control window: three kicks a node at phases 120 degrees apart and no half kick, so the runs are 70 ns long, and each node's samples are fitted with a mean and one harmonic. Taking every other kick of the lock point's six at ss in this way moved a node's ISF rms by up to 6 % and its mean by up to 0.02 rad/pC, and the sum of the four means by up to 8 %.

A kick with zero charge moved the phase by 0.01 mrad, against steps of 0.5 to 2 mrad. Halving the time step changed a step by about 5 %. The function stops with an error when the half kick gives outside 0.425 to 0.575 of the full step.

## Slow mode

The third transient steps a DC current of 5 uA into each of the four tank nodes at 20 ns. Its phase against the unkicked run is fitted by c + a t + b (t - tau (1 - exp(-t/tau))), a frequency step a at once and b more that settles with tau. The fast part a checks the ISF, since it must equal the sum of the four ISF means times the current. At ss and tt the slow part has the opposite sign, and its time constant is 35 to 80 ns, so below a few MHz the QVCO's low-frequency sensitivity differs from the ISF mean. A current step into vbn also gives a slow frequency shift of the same order (77 ns at tt), so the mode is probably the settling of bias_cgm, but this was not proven. The slow part is taken to respond to the cycle mean of the current into any tank node alike, so it adds g(f) = b / (1 + j 2 pi f tau) per node to the low-frequency sensitivity. Stepping the current into li_p and li_n alone gave the same b per node within 5 % at ss. With tau near the length of the run, b is known to about 30 %. In the shorter set for the window's ends the step run is 70 ns long, and tau is held at the lock point's value while a and b are fitted, since 50 ns of settling does not separate b from tau.

## Device noise

The unkicked run also writes every node over its last cycle. At 12 phases of that cycle the noise deck holds li_p, li_n, lq_p and lq_n with DC sources at their voltages, and sets every internal node of both cores (tails, shifters, varactor gates and ladder, switched bank) to its value through a DC source behind 1 MH. The feed is a short for the operating point and open at every analysed frequency, so the shifters and coupling capacitors keep the bias of the running oscillator while their noise still reaches the tank. The noise current of a held node is the current through its source. A CCVS chain forms y = sum_k Gamma_k(theta) i_k, so ngspice adds the correlated parts of every device with their phase, for instance a pair's current that leaves one tank node and enters the other, or shifter noise that reaches both tanks.

KLU breaks .noise, so the noise deck sets `.option sparse` (ngspice 45 takes `.option klu` or `.option sparse`), and its log reads "Using SPARSE 1.3 as Direct Linear Solver". The results are written with `print all` to a file, because ngspice's warnings interleave with its standard output, and `destroy all` after each analysis keeps the deck at about 10 s.

## Combination

For noise currents i_k into the tank nodes, dphi/dt = sum_k Gamma_k(theta) i_k. With white noise, y is cyclostationary and its low-frequency one-sided PSD is the cycle mean of its PSD at each phase, so

S_phi,white(f) = mean over theta of S_y(theta) / (2 pi f)^2

with every PSD one-sided. For a normalized ISF this is L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi f)^2). S_y is taken at the oscillation frequency, where the first harmonic of the ISF folds noise down. The series loss of each coil is left out of the noise deck, because between held nodes it is a short at low frequency. Its current 4kTR / (R^2 + (2 pi f0 L)^2) between the tank's two nodes is added with the weight (Gamma_p - Gamma_n)^2 at the corner's temperature.

Noise at low frequency reaches the phase through the ISF mean and the slow mode. It is taken from every generator of every device at 100 kHz and 1 MHz, in the noise current of each tank node and of the sum of a tank's two nodes, and kept in two parts: the 1/f generators, and all the others, which are white at these frequencies. For each device the node that carries more of the noise keeps one sign over the cycle, and the sign of the other node at each phase follows from the sum. A device that feeds both tanks (the bias mirror through vbn) is added with the same sign in both. With s_k sqrt(S_k) the signed amplitude into node k and g(f) the slow mode,

S_phi,flicker(f) = sum over devices of |mean over theta of sum_k (Gamma_k + g(f)) s_k sqrt(S_k)|^2 / (2 pi f)^2

and the two flicker frequencies give the power law over the offsets. The white generators give S_phi,baseband by the same sum, taken at 1 MHz (100 kHz differed by about 1 %) and flat over the offsets. The tail and bias devices give most of it. At 1 MHz it is as large as the flicker part at ss, as the device densities suggest (at tt the tail's white current is 1.7e-18 A^2/Hz against 2.4e-18 of flicker at 1 MHz, a corner near 1.4 MHz, and the corner rises at 125 C). The white part at the oscillation frequency also holds the mean of the ISF, so the low-frequency white noise is counted twice for that share. The ISF means are 5 to 20 % of the rms at ss, which overstates the white part at the oscillation frequency by at most a few percent.

s_shared is the same sums taken over the devices of the xbias instance alone, and their share of the white part. Bench `noise` adds it to the bias parts of the other blocks in amplitude.

## Results

| Corner, band, vctrl | f0 (GHz) | ISF rms li_p / li_n / lq_p / lq_n (rad/pC) | ISF mean, sum of four (rad/pC) | Fast step a (rad/pC) | Slow mode b, tau | Half kick |
|---|---|---|---|---|---|---|
| ss, 2, 0.806 V | 3.9984 | 0.351 / 0.348 / 0.360 / 0.362 | -0.168 | -0.174 | +0.092 rad/pC a node, 71 ns | 0.506 |
| tt, 4, 0.924 V | 4.0000 | 0.285 / 0.283 / 0.288 / 0.287 | -0.075 | -0.064 | +0.085 rad/pC a node, 52 ns | 0.511 |
| ff, 6, 0.852 V | 4.0001 | 0.291 / 0.241 / 0.279 / 0.323 | +0.157 | +0.110 | +0.067 rad/pC a node, 35 ns | 0.492 |

| Corner | L white, 1 MHz | L flicker, 1 MHz | L flicker through the ISF alone, 1 MHz | L, 1 MHz (dBc/Hz) | L, 10 MHz (dBc/Hz) |
|---|---|---|---|---|---|
| ss | -114.4 | -104.0 | -106 | -103.6 | -131.2 |
| tt | -117.0 | -97.0 | -124 | -97.0 | -133.2 |
| ff | -117.6 | -89.4 | | -89.4 | -121.0 |

The white part is shared by the coil loss (11 to 15 %), the coupling pairs (6 to 8 % each of four), the switching pairs and, at tt and ff, the tail transistors (8 to 18 % each). The flicker part is almost all the bias mirror of bias_cgm (XM1 about 63 %, XM2 13 to 14 %, XM9 and XM10 7 to 8 % each at every corner), whose noise moves the tail current of both cores together. At tt the ISF mean is small, and the flicker part comes almost wholly through the slow mode, so tt is worse than ss at 1 MHz. At ff the ISF mean and the slow mode have the same sign and add. Without the bias mirror the flicker part at ss would be about 11 dB lower, near the white part. The flicker part falls at about 29 dB a decade below the slow mode's corner and faster above it, and meets the white part near 10 MHz at ss and tt.

The ff figures are the least sure. There the ISF rms of the four nodes spreads by 30 % and the sum of the ISF means is 40 % above the fast step of the DC run, against 4 % and 17 % at ss and tt. The kick transients at ff are slower and less like one exponential, and the largest fit error is 0.007 mrad against 0.001 at ss.

A pushing estimate gives a second figure for the bias flicker at tt. A current step into vbn moved the frequency and vbn, and the flicker voltage of vbn from .noise times that sensitivity gave L(100 kHz) of -74 to -77 dBc/Hz, against -68 dBc/Hz from this method. The flicker part is therefore uncertain by up to about 9 dB, and this method gives the higher figure.

Bench `noise` at ss (`signoff sim signoff/cadquadclock.toml noise --corner ss`) runs the function at band 2 at the lock point and at both ends of the control window, the ends with the shorter set. These figures include the white noise at low frequency, which the tables above leave out.

| vctrl | f0 (GHz) | ISF mean, sum of four (rad/pC) | Fast step a (rad/pC) | Slow mode b, tau | L white, flicker, white at low frequency, 1 MHz (dBc/Hz) | L, 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|
| 0.400 V | 3.8665 | −0.190 | −0.241 | +0.072 rad/pC a node, 71 ns (held) | −112.3, −108.5, −108.3 | −104.6 |
| 0.916 V | 4.0208 | −0.230 | −0.238 | +0.104 rad/pC a node, 71 ns | −113.2, −105.7, −105.5 | −102.3 |
| 1.310 V | 4.1184 | −0.086 | −0.085 | +0.096 rad/pC a node, 71 ns (held) | −114.2, −98.7, −98.5 | −95.6 |

The L levels in the middle column are read at 0.995 MHz. At 0.400 V the ISF means from three kicks a node differ by 21 % from the fast step, against 3 % at the lock point and 2 % at 1.310 V. The lock point took about 260 s and each end about 120 s.

A corner took 320 to 330 s of one thread run alone (ss, ff) and 470 to 480 s when two ran at once on a fully loaded machine, most of it in the three transients. BSIM4 prints the channel generator of a closed bank switch with almost no drain-source voltage as nan and leaves it out of its totals. This happened at ff, and at ss and tt that generator is about 1 % of the white part.

## Approximations

- Bias points are frozen. The noise at each phase is that of the circuit held at that instant.
- The white noise at 2 f0 and above is taken equal to that at f0. The white noise at low frequency is taken at 1 MHz and held flat over the offsets.
- The flicker signs rest on the rule above, and the ISF is known at six phases a node with two harmonics, or at three with one harmonic at the window's ends.
- The loads of the tank are capacitors, so the buffers' own noise is not counted. vctrl and the band bits come from noiseless sources, since the filter's noise belongs to the loop.
