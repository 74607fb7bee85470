# f0 fell with temperature at fixed codes

With its codes held, the resonator's f0 falls by about 0.07%/C at every corner. At tt on the
schematic, mid codes and QTRIM = 0, the resonator bench read 12.168, 11.602 and 11.082 MHz at
-40, 27 and 85 C, which is -0.075%/C about the 27 C value (`signoff sim signoff/kaybandpass.toml
resonator --corner tt --schematic --samples 0 --at temp=-40,27,85`). A code chosen at its trim
temperature therefore holds the 1% limit only over a band of about 10 C, less the trim residual.

## Cause

Two scratch copies of the project replaced the twelve degeneration resistors of the Gm cells by
ideal resistors of the kit resistor's value at 27 C, with the same bench at the same
temperatures. With the kit's coefficients (tc1 = 0.514e-3, tc2 = 1.22e-6) the copy read 11.683,
11.135 and 10.631 MHz, -0.076%/C, which matches the kit resistor. With both coefficients at zero
it read 11.396, 11.135 and 10.931 MHz, -0.033%/C.

| Part | Drift |
|---|---|
| Degeneration resistors, res_high_po temperature coefficient | -0.042%/C |
| The rest: mostly the 2/gm share of 1/Gm as mobility falls | -0.033%/C |
| Total | -0.075%/C |

The second part was checked against the tail current. Raising IBIAS by 10% at 27 C, with the
resistors free of temperature coefficient, raised f0 by 1.24%. The input pairs' gm falls with
temperature at a fixed tail current, and that sensitivity turns a fall of 0.3% to 0.5%/C in gm
into the remaining -0.03 to -0.04%/C. The MIM capacitors carry no temperature coefficient in the
kit's model.

## What can be cut

The earlier text of this note said that every resistor of the kit has a positive coefficient. That
is wrong. The body of res_xhigh_po has tc1 = -1.47e-3 in the kit's own ngspice library
(sky130.lib.spice), about -0.15%/C, against +0.05%/C for res_high_po. The combined models that
signoff's header includes make that body a voltage-dependent behavioural resistor whose
coefficient ngspice drops, so a compensation built on it cannot show in a sign-off simulation.

`make degeneration-drift` (scripts/degeneration_drift.py) judges one by an own check instead. It
runs the gm_sweep bench at tt on the kit's library, at -40, 27 and 85 C, with each of the four
degeneration branches split into res_high_po_0p69 and res_xhigh_po_0p69 in series, at the
branch's value at 27 C:

| Degeneration | Gm at -40, 27, 85 C (uS) | Gm drift (%/C) | Chord ratio at 27 C |
|---|---|---|---|
| high_po only | 109.47, 102.36, 97.34 | -0.0948 | 1.0979 |
| 30% xhigh_po | 104.97, 101.43, 99.01 | -0.0470 | 1.1000 |
| 45% xhigh_po | 103.30, 101.42, 100.32 | -0.0235 | 1.1001 |
| 60% xhigh_po | 101.76, 101.48, 101.74 | -0.0002 | 1.1000 |

f0 follows Gm/C and the MIM capacitors carry no coefficient, so about half of the degeneration in
xhigh_po meets the 0.03%/C goal on the cell (a bowed curve at 60%). The chord ratio does not move
with the split. Note that the kit's library reads the cell's chord ratio at 1.098 at tt where the
sign-off models read 0.995 (gm_sweep), so the two model sets differ on the cell's large-signal
curve, and the chord row stays judged on the sign-off models. Matching, from the kit's Pelgrom
coefficients (0.0317 for res_high_po, 0.0347 for res_xhigh_po, over sqrt(w l)), moves one
branch's sigma from 0.46% to about 0.58%, and f0's 0.31% sigma before trim has room for it. Noise
was not simulated. The branch keeps its resistance, so its thermal noise is the same.

The split is not in the drawn resonator yet. Every bench simulates the resonator from its
extraction on the sign-off models, where xhigh_po is slow, has no coefficient and can settle on a
false operating point of hundreds of volts, and its layout needs the kit's urpm layer, which the
layout script does not draw yet. Until then the datasheet states the drift and the band over which
a code holds 1%, and the specification's own rule, codes chosen at each corner and temperature,
covers the rest. A Gm tail current that follows 1/R of the degeneration resistor would remove only
the mobility part (about -0.05%/C left) and is the other lever, which chord Gm at ff also wants.
