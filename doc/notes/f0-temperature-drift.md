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

Every resistor type that the kit offers here has a positive coefficient, so the resistor part
cannot be cancelled by a series combination. Holding Gm over temperature would need a Gm tail
current that rises by about 0.6%/C, far beyond what the tails' headroom allows at ss, and the
macro takes its reference current from the receiver. The 0.03%/C goal is therefore not reached
in this design. The datasheet states the drift and the band over which a code holds 1%, and the
specification's own rule, codes chosen at each corner and temperature, covers the rest. A
constant-gm bias from a resistor of the same kind would remove the mobility part, since Gm would
then follow 1/R alone (about -0.05%/C), and is the lever for a later revision.
