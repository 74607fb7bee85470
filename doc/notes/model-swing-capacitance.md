# Node capacitance that follows the swing

Each model node carries an incremental capacitance that grows with its own differential voltage,
C(v) = C (1 + s2 v^2 + s4 v^4), where C is the node fit's value. The loop divides each node current
by C(v) and does the same for the DAC's transition charge. Like the Gm chord curve, C(v) is held at
its value at 0.6 V beyond that limit. The coefficients are printed with the other parameters as
swing_capacitance_a_2, swing_capacitance_a_4, swing_capacitance_b_2 and swing_capacitance_b_4.

## Where it comes from

The Gm cells' dc transfer was already in the model, but the loaded resonator's f0 still fell with
amplitude about twice as fast as the model's at tt and ff. To find the missing term, a scratch copy
of the schematic resonator was given a 0 V source in series with every device pin on a node, and
ideal floating sources drove node A with a cos wt and node B with b sin wt at 10.7 MHz, in the ratio
of free ringing. Each element's share of the fundamental node current, read as capacitance, then
rose from b = 0.05 V to 0.5 V as follows (differential fF, schematic, trimmed codes):

| Element on the node | tt | ff |
|---|---|---|
| Gm_BA input pair, node B | +2.28 | +3.43 |
| Gm_AB input pair, node A | +2.07 | +3.15 |
| Gm_in output, node A | +1.61 | +2.24 |
| Q cell, node B | +0.41 | +0.28 |
| Bank units, node A / node B | -0.33 / +0.15 | -0.37 / +0.01 |
| DAC outputs, node A / node B | +0.04 / +0.12 | +0.04 / +0.13 |
| Comparator input, node B | +0.10 | -0.36 |
| Common-mode sense gates, node A / node B | +0.13 / +0.06 | +0.12 / +0.06 |
| Fixed MIM capacitors | 0.00 | 0.00 |
| Reset and power-down switches | 0.00 | 0.00 |

The Gm_AB output on node B lost 0.59% of its current at tt and 1.15% at ff over the same range, and
the Gm_BA output on node A 0.61% and 1.16%. The dc loop chord ratio of the cells accounts for about
0.4% and 0.9% of that, so the rest of each output's share is also charge that follows the swing. The
Q cell, the bank, the DAC outputs, the comparator and the MIM capacitors add less than 0.5 fF each,
and the common-mode loops hold the node common modes within 1 mV at tt and ff and 4 mV at ss over
the whole range.

The term is therefore the Gm cells' own capacitance: the gate charge of the 144 um input pairs,
whose sources stop following the gates as one side of the pair starves, and the channel charge of
the input pairs and cascodes as their drains swing. It is not junction capacitance. With the drain
and source junctions of the input pairs and cascodes removed in a scratch copy of the Gm cell, the
Gm_in output capacitance fell from 90.8 to 51.1 fF at tt, but its rise fell only from 1.61 to 1.54
fF, and the rise of the whole node from 12.12 to 11.98 fF on node A and from 11.09 to 11.01 fF on
node B.

## Measurement

The model bench drives the loaded resonator (the netlist under test, at the trimmed codes) in the
same way, with floating sources across AP-AN and BP-BN at the fitted f0, for six periods at node B
amplitudes of 0.05, 0.2, 0.35, 0.5 and 0.6 V. The node common modes stay free. The last three
periods are read. From the current that each source supplies, the bench subtracts what the node fit
and each Gm cell's own loop chord ratio at its input amplitude would draw. The rest, over the node
fit's capacitance, is the node's effective capacitance excess. Its rise from the 0.05 V run is fitted
by the polynomial whose effective value over a sine, 1 + s2 A^2 / 4 + s4 A^4 / 8, matches it.

The model bench read these rises from the 0.05 V run on the extracted resonator:

| Corner | Node A at 0.35 V | Node A at 0.5 V | Node B at 0.35 V | Node B at 0.5 V | Fit error |
|---|---|---|---|---|---|
| tt | +0.190% | +0.445% | +0.170% | +0.437% | 0.014% |
| ss | +0.158% | +0.401% | +0.135% | +0.344% | 0.016% |
| ff | +0.230% | +0.594% | +0.186% | +0.507% | 0.020% |

Note that each cell's own chord ratio must be used here. At ss Gm_AB expands by 1.28% at 0.5 V and
Gm_BA by 0.49%, and against their mean the excess splits unevenly between the nodes (node A +0.79%,
node B -0.02% at 0.5 V), which would move the ringing f0 in the same way as the true split but would
put the node curves on the wrong node.

A run of 16 periods with a 0.1 ns step read the same rise at ff within 0.01%. The five runs take
about 20 s of the bench. The floating sources are the bench's stimulus, as the floating source
across the outputs of the swing deck is, and they also take the held DAC's steady currents, so the
nodes swing about zero as they do in the loop. You can read the rise at each corner in the bench's
log, on the line that begins "node capacitance over the swing".

## Ringing check

The loaded resonator holds Q high, so the DAC's steady currents hold the nodes apart by about
0.1 V (the model's rest point is node A -0.103 V and node B +0.104 V at tt) and the transistors ring
about that point. The node fit is taken at the same point. `scripts/ringing_amplitude.py` now rings
the model about its own rest point under the DAC's +1 currents, with each Gm and node capacitance
referred to that point, so that the small-signal values stay the fitted ones and only the change
along the curves is added.

The table gives f0 of node B as it decays (extracted resonator, trimmed codes, each model from its
own model bench run at the corner). The earlier model is the loop curve alone, rung in the same way.

| Corner | Node B amplitude | Transistors | Model, loop curve alone | Model, with node capacitance | Error |
|---|---|---|---|---|---|
| tt | 0.50 V | 10.6204 MHz | 10.6761 MHz | 10.6203 MHz | -0.001% |
| tt | 0.40 V | 10.6647 MHz | 10.6942 MHz | 10.6626 MHz | -0.020% |
| tt | 0.30 V | 10.6921 MHz | 10.7069 MHz | 10.6906 MHz | -0.014% |
| tt | 0.25 V | 10.7017 MHz | 10.7118 MHz | 10.7005 MHz | -0.011% |
| ss | 0.50 V | 10.7387 MHz | 10.7753 MHz | 10.7285 MHz | -0.095% |
| ss | 0.40 V | 10.6964 MHz | 10.7163 MHz | 10.6902 MHz | -0.058% |
| ss | 0.30 V | 10.6747 MHz | 10.6850 MHz | 10.6720 MHz | -0.025% |
| ss | 0.20 V | 10.6644 MHz | 10.6693 MHz | 10.6637 MHz | -0.007% |
| ff | 0.50 V | 10.5480 MHz | 10.6137 MHz | 10.5435 MHz | -0.043% |
| ff | 0.45 V | 10.5885 MHz | 10.6365 MHz | 10.5844 MHz | -0.039% |
| ff | 0.40 V | 10.6212 MHz | 10.6548 MHz | 10.6173 MHz | -0.037% |
| ff | 0.35 V | 10.6471 MHz | 10.6697 MHz | 10.6436 MHz | -0.033% |

With the node capacitance the model follows the transistors within 0.02% at tt, 0.05% at ff and
0.1% at ss. At ss the error grows with amplitude and is the largest, so the curves there are the
first place to look if the ringing must be matched more closely. A smaller input pulse (0.08 V a
side) read the same transistor f0 at 0.25 and 0.30 V within 0.002% at tt, so the ringing holds no
drift with time after the release.

The earlier check rang the model about zero, where the curves are symmetric. Rung about the rest
point without the new term, the model reads f0 0.52% above the transistors at 0.5 V at tt, 0.34% at
ss and 0.62% at ff, so the close match that ss seemed to show came from the offset, not from the
curves.

## Channel SNDR

| Corner | Transistors | Model before, 8 phases | Model now, 8 phases | Model before, 20 phases | Model now, 20 phases |
|---|---|---|---|---|---|
| tt | 62.45 dB | 60.50 dB | 60.41 dB (52.83 to 66.46) | 59.94 dB | 61.79 dB (52.83 to 72.15) |
| ss | 62.16 dB | 57.82 dB | 59.73 dB (54.40 to 69.26) | 58.97 dB | 59.03 dB (53.86 to 69.26) |
| ff | 63.91 dB | 63.74 dB | 62.85 dB (56.24 to 73.94) | 62.90 dB | 64.15 dB (56.24 to 73.94) |

The model figures come from `scripts/model_channel.py` without the noise term, at -3 dBFS and 129/512
of fs, over 4096 clocks, as the mean over tone phases 0.3 rad apart. The transistor figures are the
whole circuit on the extraction as the mean of eight tone phases, from the design review (Review of
the radio-state repairs, F5). One phase spreads by 15 dB or more, so an 8-phase mean is uncertain by
about 2 dB. Over 20 phases the model now lies 0.7 dB under the transistors at tt and 0.2 dB over at
ff. At ss it still lies 3.1 dB under, so the node capacitance does not explain the ss gap in the
channel.

## Sign-off figures

| Corner | sndr_db before | sndr_db now | Limit of the sndr row | Margin |
|---|---|---|---|---|
| tt | 56.82 dB | 56.76 dB | 45 dB | 11.76 dB |
| ss | 56.61 dB | 55.36 dB | 45 dB | 10.36 dB |
| ff | 56.98 dB | 55.98 dB | 45 dB | 10.98 dB |

These are the model bench on the extracted resonator over 65,536 clocks with the noise term on. At
ss the stretch row (48 dB) keeps 7.36 dB. The bit-stream trim chose the same codes as before at
every corner (dout_trim 0.411%, -0.648% and -0.413% at tt, ss and ff, against the limit of 1%). The
bench at ss took 343 s of one core (5 min 43 s of wall time, against 4 min 52 s for the run before
the term). The swing capacitance runs take about 20 s of that, and the loop integration runs about
7% slower with the two node curves. With the DAC output A gates exchanged (the planted fault) the
bench at ss reads 27.43 dB, 17.6 dB under the limit, so model.sndr_db still catches it. The broken
loop then swings its nodes to 3.9 V, far past the 0.6 V at which both curves are held.
