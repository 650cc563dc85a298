# Divider bias settling at power-up

The tail mirrors of the divider hang about 260 µm of L=1 gate on vbn, about 2 pF. With a 2 ns supply ramp the drains of the tails couple vbn up from 0.78 V to 0.83 V, and the 20 µA diode brings it back with a time constant of about 10 ns. During the first 60 ns the chain delay drifts, so fb periods read up to 32.06 input cycles while the count stays 32. Supply current must therefore be measured after about 60 ns. bias_cgm sees the same load, so its vbn node must tolerate 2 pF.
