# DAC weights under the loop's excess delay

The DAC switches a little after the comparator samples plus one clock: the flip-flop's clock-to-
output delay and the DAC drivers, less the lead of the flip-flop's clock tap over the comparator's.
The model bench measures it at each corner, and the architecture's Loop section gives the weights
that an excess delay t_d asks for (0.984 and 1.048 of nominal for outputs A and B at 0.02 T), which
restore the node-B samples of a single symbol at two and three clocks. `kaybandpass.model.
delay_weights` reproduces those two figures.

## What the model shows

`make excess-delay` runs the model bench at each corner and then the model over 65,536 clocks at
-3 dBFS with the measured equal weights and with the weights for the measured delay. Each figure is
the mean power over four noise seeds, because one record moves by a dB or two with its seed.

| Corner | Excess delay | Weight A | Weight B | SNDR, equal weights | SNDR, matched weights |
|---|---|---|---|---|---|
| tt | 0.026 T (0.61 ns) | 0.979 | 1.062 | 54.39 dB | 54.47 dB |
| ss | 0.038 T (0.88 ns) | 0.969 | 1.090 | 54.50 dB | 52.95 dB |
| ff | 0.021 T (0.48 ns) | 0.983 | 1.049 | 56.81 dB | 55.13 dB |

The ideal model with Q = 120 shows the same (57.2 dB equal against 56.7 dB matched at 0.04 T, and
55.3 against 54.0 dB at 0.1 T). Two weights can restore either the first two samples of a symbol's
response or the ringing after the pulse ends, not both, and matching the first two costs more in the
band than the small delay does.

## Decision

The two outputs of `cells/dac.spice` keep equal weights at every corner, because the weight ratio
does not pay at any of them. The tt and ss rows come from the model bench's parameters at those
corners and the ff row from the modulator bench's block runs at ff, which are the same block runs.
