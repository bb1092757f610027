# Linearity

Written by `make linearity` (sweeps/linearity.tcl) from `signoff sim sweeps/linearity.toml linearity --corner tt_1v80_27,ss_1v62_85 --samples 0` at commit 9121dfa, on the extracted amplifier and on the model with its committed parameters (model/kunara_corners.svh) for the same corner. The worst corner is the one with the least committed input-referred 1 dB compression point. Tones come from a 50 ohm source, levels are the available power of each tone, and the two tones sit at 295 and 305 MHz.

| Figure | tt_1v80_27 transistors | tt_1v80_27 model | ss_1v62_85 transistors | ss_1v62_85 model |
|---|---|---|---|---|
| Input P1dB from the model bench, committed (dBm) | -17.86 | -17.86 | -20.16 | -20.16 |
| IIP3 from two tones at -35 dBm each (dBm) | -10.63 | -8.26 | -13.23 | -10.56 |
| IIP3 from two tones at -29 dBm each (dBm) | -14.87 | -8.34 | -15.58 | -10.71 |
| Second harmonic at -30 dBm in (dBc) | -27.75 | none | -25.59 | none |
| Second harmonic at -20 dBm in (dBc) | -23.76 | none | -23.62 | none |
| Gain at -20 dBm in (dB) | 16.91 | 16.30 | 16.39 | 16.12 |
| Slope of the third-order products (dB/dB) | 4.18 | | 3.86 | |

The model's IIP3 lies 2.38 to 6.53 dB above the transistors' (a negative figure is below). A slope other than 3 means that the transistors' products do not follow a third-order law at these levels, so their IIP3 depends on the level it is read at.

The model's saturation is an odd cubic at its input, so it makes no second harmonic ("none") and its IIP3 lies 9.64 dB above its compression point by construction. It carries the transistors' compression at 300 MHz alone: their even-order products, their gain expansion before compression and any change of linearity with frequency are not in it.
