# Noise: detector device noise not counted

The budget left out the noise of pfd_tspc's own devices, which was estimated at about 100 fs. It sets when the pump's sources start and stop, so it acts as noise on the reference edge.

`pfd_phase_noise` in `scripts/noise_edges.py` now measures it with the same kick and .noise method as the divider and reference buffer, on the pump's charge time, the upb low time less the dn high time of each cycle (note "Divider and reference edge noise"). The tests check that the charge time follows either input edge one for one and that the shared reset cancels.

In bench `noise` at ss (`signoff sim signoff/cadquadclock.toml noise --corner ss`), the charge time has 412.5 fs rms a cycle of white noise (a floor of −150.8 dBc/Hz at 125 MHz), mostly from up_n, dn_n, drive_up, drive_dnb, pre_up and pre_dnb (120 to 180 fs each). The detector term is 141.9 fs at the lock point, and the total rose from 603.1 to 619.6 fs. The detector adds about 55 s to the bench.
