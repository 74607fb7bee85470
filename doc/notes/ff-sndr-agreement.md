# SNDR agreement at ff

The modulator bench compares the whole circuit's SNDR in +/-1 MHz over the 512 clocks after VALID
with the model's over the same clocks, as the mean of 16 noise seeds. On the design after the bank
and DAC changes it read +3.43 dB at tt, +4.37 dB at ss and -5.80 dB at ff (transistors 28.74 dB
against 34.55 dB), against a 2 dB bound. A sign that changes with the corner is not one draw of
a chaotic loop, so the bench's own tone was run over a long record at ff.

## The bench's tone over 4096 clocks at ff

`make channel` runs the modulator bench with `--record 4096` (sweeps/channel.toml). Its run at
ff, on the design as the 512-clock figures were taken and with the loop model as it was before
its Gm curve was refitted, read:

| Record | Transistors | Model, noiseless | Model, 16 noise seeds |
|---|---|---|---|
| 4096 clocks, +/-1 MHz | 32.12 dB | 30.65 dB | 31.52 dB (0.64 dB sigma) |
| 4096 clocks, 200 kHz | 59.30 dB | 57.42 dB | 57.50 dB |

Over the whole record the transistors and the model agree within 1.5 dB in both bands. The first
512 clocks of the long record are the bench's own record (28.74 dB, as in CI).
`scripts/record_agreement.py` splits both streams into their eight 512-clock segments:

| Segment | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Transistors (dB) | 28.74 | 27.90 | 32.22 | 31.97 | 27.36 | 29.76 | 30.93 | 27.20 |
| Model, noiseless (dB) | 36.12 | 31.68 | 33.05 | 31.37 | 31.18 | 33.15 | 32.19 | 32.25 |
| Difference (dB) | -7.38 | -3.79 | -0.83 | +0.60 | -3.82 | -3.38 | -1.26 | -5.05 |

Two things follow. The bench's record is the model's best segment, because the model starts at
rest on clock 56 while the circuit's nodes still carry what the release left, so the first
segment alone overstates the gap. The other segments still read 2.5 dB below the model on
average (sigma 2.4 dB). In the spectrum averaged over the eight segments the transistors' noise
lies 3 to 5 dB above the model's from 0.33 to 0.92 MHz above f0 and 0.33 to 0.5 MHz below it,
while the tone and the noise within 0.25 MHz of f0 agree. On a 512-clock record those bins are
nearly the whole band, because the tone's main lobe takes +/-376 kHz, so a 512-clock figure weighs
exactly the part of the spectrum where the two differ, while the 4096-clock figure also counts
the noise close to the tone, where the model is the noisier.

## Ideal VH and ideal VDDD

Two scratch copies of the same design ran the same 4096-clock record at ff, one with an ideal
buffer carrying VH to the DAC's gate drivers, one with VDDD fed without its 1 ohm source
resistance. Neither is part of the product. The trim search chose the same codes (FTRIM 43, QTRIM 4):

| Run | +/-1 MHz, 4096 clocks | 200 kHz, 4096 clocks | Mean 512-clock gap to the noiseless model |
|---|---|---|---|
| as designed | 32.12 dB | 59.30 dB | -3.11 dB (sigma 2.38 dB) |
| ideal VH | 30.77 dB | 60.52 dB | -2.58 dB (sigma 2.48 dB) |
| ideal VDDD | 31.06 dB | 64.42 dB | -2.36 dB (sigma 2.30 dB) |

The first segment, the bench's own record, reads 28.74 dB in all three, and the other segments
move by about a draw's spread. So neither the DAC's high gate level nor the digital supply's
impedance makes the 512-clock gap at ff.

## What it points to

The 512-clock gap at ff is partly the record (the model's clean start) and partly real noise far
from the tone that the model lacks. A ringing check of the loaded resonator (doc/notes/
model-compression.md) shows the transistors' f0 falling with the node amplitude about twice as
fast as the model's at tt and ff, which moves the noise notch with the signal and fits a loop
that is noisier away from the tone. The model now carries that term, each node's capacitance
as a function of its swing (doc/notes/model-swing-capacitance.md). With it the modulator bench's
sndr_agreement reads +0.90, +1.05 and -1.86 dB at tt, ss and ff in the clean-clone CI run (model
30.60 dB against 28.74 dB on transistors at ff, where it read 34.55 dB before), so the row is met,
but ff lies 0.14 dB inside its 2 dB bound. One 512-clock record is one draw with a sigma of 1.3 to
1.9 dB over the model's noise seeds, and the mean gap of 2.4 to 3.1 dB on the segments above says
that ff can still miss on another design change. The remaining difference lies in the noise 0.3 to
0.9 MHz from f0, which a longer record or a channel comparison weighs less.
