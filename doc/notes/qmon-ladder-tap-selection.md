# qmon_ladder: tap selection and settling

The ladder selected refp from all 32 taps through a five-level pfet tree and held refn on tap 16 behind five switches held on, which took 62 tree switches, 5 dummies and 10 inverter devices (79 transistors of 115 devices). Because refp - refn is all that the comparator reads, refp now comes from one of the coarse taps 0, 8, 16 and 24 (code4 and code3) and refn from one of the fine taps 16 down to 9 (16 minus code[2:0]). Both are taps of the same string, so refp - refn is (code - 16) steps with no step of its own to match, and the ladder is monotonic by construction. Each path passes three switches, one of them held on in the coarse path. The cell now holds 33 transistors.

The first monitor bench run at tt with this selection and the old string (20 µA into units of 11 load resistors in parallel, 1 µm switches, 0.2 pF on refp and refn) failed its settling check: the ladder stood 2.78 codes off its line at the strobes, with 6 ns after each code. The first trial of a conversion moves refp by 16 steps from tap 0, and the tap sat behind the head of the string (about 6 kΩ to vdd), the string itself and three switches of about 3 kΩ each, into 0.2 pF, about 3.4 ns. In the ladder testbench a 24-step move also left a tail of several ns in which both refp and refn stood a few mV high, because the charge dumped into the string from the reference capacitor lowers the string current until it has flowed out through the head. The strobe kickback added its own tail.

The string now carries about 40 µA (a mirror of 7.9 µm, two vbn units less the trim of the note on the reading error terms) through units of 26 load resistors in parallel and a head of three pairs, which about halves its impedance, the tree switches are 2 µm wide, and refp and refn carry 7 × 7 µm capacitors (about 0.1 pF). The bench waits 8 ns after each code. In the monitor bench the ladder then stood at most 0.019 (tt), 0.045 (ss) and 0.010 (ff) codes off its line at the strobes over five skews. The ladder draws about 20 µA more than before.
