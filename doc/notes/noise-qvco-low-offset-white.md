# Noise: QVCO white noise at low offsets

The QVCO source carried noise at low frequency into the phase, through the ISF mean and the slow mode, from the 1/f generators alone. White device noise at low frequency takes the same path, and at these offsets it is not small: at tt the tail current's white density is about 1.7e-18 A²/Hz against 2.4e-18 A²/Hz of flicker at 1 MHz, a corner near 1.4 MHz that rises at 125 C. Only the white noise near the oscillation frequency, folded by the ISF's harmonics, was counted.

The slow path now takes every generator. The 1/f generators keep their power law from 100 kHz and 1 MHz, and the others, taken at 1 MHz, are added flat (note "QVCO phase noise from the impulse sensitivity function").

In bench `noise` at ss (`signoff sim signoff/cadquadclock.toml noise --corner ss`), at the lock point (band 2, 0.916 V), the white noise at low offsets gives L(1 MHz) = −105.5 dBc/Hz, next to −105.7 dBc/Hz of flicker and −113.2 dBc/Hz of white noise from the oscillation frequency, and the QVCO's L(1 MHz) is −102.3 dBc/Hz. The QVCO term with its bias_cgm part rose from 262.1 fs without this path to 461.1 fs in the same run. Most of it comes from bias_cgm's devices, whose noise moves the tails of both cores.
