# Gm compression as the loop sees it

The loop model applies one odd chord curve, v (1 + c3 v^2 + c5 v^4 + c7 v^6 + c9 v^8), to the input
of every Gm cell. Past the 0.6 V limit of the measured curve the chord ratio is held at its value
there, so the curve cannot run away outside the data.

## Measurement

The model bench measures each gyrator cell in the gm_sweep circuit (one cell with a second cell's
input as its load), with these changes:

- A floating source across the outputs is stepped from -0.6 to +0.6 V in 0.2 V steps while the
  input is swept over the same range in 0.02 V steps. The output common mode stays free, so the
  cell's own common-mode loop sets it.
- The input sits at the common mode of the node that drives the cell in the loaded resonator's
  operating point at the trimmed codes, node A for Gm_AB and node B for Gm_BA.

In the loop a cell's output node swings a quarter period after its input and by about as much.
The bench therefore reads the current along the circle of input A cos t and output A sin t, takes
its fundamental in phase with the input and divides it by the small-signal Gm times A. This loop
chord ratio is found at 30 amplitudes from 0.02 to 0.6 V, and the mean of the two cells' ratios
is fitted by the polynomial whose own fundamental over a sine matches it (within 0.004% at every
corner). Gm_in sees at most the 0 dBFS input of about 0.13 V, where the curve is within 0.1% of
linear, so the one curve serves all three cells.

## What moves the curve

The output swing does not. At ss, with the input at the cell's own output common mode as before,
the loop chord ratio at 0.5 V read 1.0150 both with the outputs swinging and with them held. A
scratch transient at 10.7 MHz, with an ideal source driving the outputs in quadrature, gave 1.0151
with the outputs swinging and 1.0143 with them held. The cell's output conductance stays within 1.05 to 1.17 uS over the whole output range.

The input common mode does. The gm_sweep circuit puts the input at the cell's own output common
mode (0.968 V at ss), but in the resonator node A sits at 0.975 V and node B at 1.013 V, and the
expansion falls quickly as the input pair's common mode rises:

| Input common mode at ss | Chord ratio at 0.5 V (dc, outputs held) |
|---|---|
| 0.968 V | 1.0235 |
| 1.000 V | 1.0109 |
| 1.013 V | 1.0079 |
| 1.040 V | 1.0035 |

The chord row (chord_gm, gm_sweep bench) still measures the cell at its own common mode and is
left as it was.

## Check on the loaded resonator

An expanding Gm raises f0 with the node swing. `scripts/ringing_amplitude.py` rings the loaded
resonator (extracted resonator, trimmed codes) from above 0.5 V on node B after a release and an
input pulse, reads f0 over every five periods as the ringing decays, and rings the model's two
nodes, without DAC or input, from the same height. At ss:

| Node B amplitude | Transistors | Model, loop curve | Model, held-output fit |
|---|---|---|---|
| 0.50 V | 10.7387 MHz | 10.7366 MHz | 10.7902 MHz |
| 0.40 V | 10.6964 MHz | 10.6966 MHz | 10.7223 MHz |
| 0.30 V | 10.6747 MHz | 10.6762 MHz | 10.6893 MHz |
| 0.20 V | 10.6644 MHz | 10.6658 MHz | 10.6721 MHz |

The loop curve follows the transistors within 0.02% from 0.2 to 0.5 V, while the held-output fit
put f0 up to 0.48% too high at 0.5 V. Note that this check rang the model about zero while the
transistors ring about the rest point that the held DAC sets. Rung about that point, the loop curve
alone reads 0.34% high at 0.5 V at ss, and the match shown here came from the offset (see the note
Node capacitance that follows the swing).

## Channel SNDR

| Corner | Loop chord ratio at 0.5 V | Transistors | Model, loop curve | Model, cell at its own common mode | Model, linear curve |
|---|---|---|---|---|---|
| tt | 0.9957 | 62.45 dB | 60.50 dB (55.91 to 65.79) | 61.22 dB (55.12 to 68.96) | 61.66 dB |
| ss | 1.0089 | 62.16 dB | 57.82 dB (52.10 to 70.64) | 55.89 dB (50.81 to 64.72) | 61.10 dB |
| ff | 0.9911 | 63.91 dB | 63.74 dB (56.97 to 72.56) | 63.66 dB (54.77 to 72.24) | 60.57 dB |

The transistor figures are the whole circuit on the extraction over 4096 clocks, as the mean of
eight tone phases, from the design review (Review of the radio-state repairs, F5). The model figures
come from `scripts/model_channel.py` on the parameters of the model bench at each corner, without
the noise term, at -3 dBFS (90 mV) and 129/512 of fs (10.7836 MHz), as the mean of eight tone phases
0.3 rad apart over 4096 clocks.

The loop curve is what the model bench now uses at every corner. The middle model column is the
same swing measurement with the input at the cell's own output common mode, which gives the same
curve as the held-output fit within 0.1% (the earlier held-output parameters read 57.54 dB at ss
on these records). The linear column sets the compression term to zero.

The loop curve moves the ss figure by about 2 dB and the others by less than 1 dB, so the ss
compression fit was not the main cause of the model's pessimism in the channel. Note that one
4096-clock record spreads by 15 dB or more over tone phases, so a mean of eight phases is uncertain
by about 2 dB. Over 20 phases the model reads 59.94, 58.97 and 62.90 dB at tt, ss and ff with the
loop curve, and 61.58 dB at ss with the linear curve, which leaves about 3 dB between model and
transistors at ss.

The ringing check points to the next cause at tt and ff. There f0 of the loaded resonator falls
with amplitude faster than the model's does:

| Corner | Node B amplitude | Transistors | Model, loop curve |
|---|---|---|---|
| tt | 0.25 V | 10.7017 MHz | 10.7126 MHz |
| tt | 0.50 V | 10.6204 MHz | 10.6800 MHz |
| ff | 0.35 V | 10.6471 MHz | 10.6734 MHz |
| ff | 0.50 V | 10.5480 MHz | 10.6246 MHz |

From 0.35 to 0.5 V at ff the transistors lose 0.93% of f0 and the model 0.46%. The Gm cell's
transfer does not hold the rest. It comes from the Gm cells' own capacitance at the node swing,
which the model now carries as a capacitance on each node (see the note Node capacitance that
follows the swing).

## Sign-off figures

The model bench with the loop curve reads sndr_db of 56.82, 56.61 and 56.98 dB at tt, ss and ff
(65,536 clocks, noise term on), against 56.84, 55.16 and 57.73 dB with the curve at the cell's own
common mode. The sndr row at ss keeps 11.6 dB of margin over its 45 dB limit. With the DAC output A
gates exchanged (the planted fault) the same bench at ss reads -1.67 dB, so model.sndr_db still
catches it.
