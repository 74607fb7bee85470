# DAC weights under the loop's excess delay

The DAC switches a little after the comparator samples plus one clock: the flip-flop's clock-to-
output delay and the DAC drivers, less the time by which the flip-flop's clock tap precedes the comparator's.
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
| tt | 0.013 T (0.30 ns) | 0.990 | 1.031 | 54.21 dB | 53.80 dB |
| ss | 0.017 T (0.40 ns) | 0.986 | 1.040 | 54.46 dB | 54.27 dB |
| ff | 0.011 T (0.25 ns) | 0.991 | 1.026 | 56.16 dB | 56.33 dB |

The delays are those of the flip-flop with its widened output inverters. With the first cut's
minimum inverters (0.61 ns at tt, 0.88 ns at ss, 0.48 ns at ff) the matched weights cost 1.5 and
1.7 dB at ss and ff and gained 0.1 dB at tt.

The ideal model with Q = 120 shows the same (57.2 dB equal against 56.7 dB matched at 0.04 T, and
55.3 against 54.0 dB at 0.1 T). The weights restore the first two samples of a symbol's response,
while the in-band noise depends on the whole response, and the cause of the small loss with them
has not been traced further.

## Decision

The two outputs of `cells/dac.spice` keep equal weights at every corner, because the weight ratio
does not pay at any of them. The rows come from the parameters of one model bench run at each
corner (`make excess-delay`).
