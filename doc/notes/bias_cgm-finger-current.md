# Finger count and the nfet unit current

With the same gate voltage and W/nf = 4 um at L = 1, an nfet_01v8 with nf = 2 or more carries 4.6 % more current per finger than the nf = 1 unit that defines vbn (tt, VDS = 0.9 V). The pfet_01v8 at W/nf = 10 um shows no such step.

The first bias used an nf = 2 output diode, so vbn came out 5 mV low and gave 19.97 uA in the nf = 1 unit instead of 20.6 uA. The output diodes and the vbp-branch sinks are now nf = 1 instances placed side by side.

Note that an nfet mirror built as W = 4·k with nf = k carries k × 20.9 uA, not k × 20 uA. The pump keeps the ratio right by giving its main and replica nfets the same finger width, both with nf > 1.
