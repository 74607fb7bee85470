# Resonator: VDDD-level inputs on VDDA stages

PD, SHORT, FTRIM and QTRIM come from the digital side at VDDD, and VDDA and VDDD may differ by
0.18 V either way. A PMOS on VDDA whose gate takes such a net high keeps 0.18 V of gate drive when
VDDD is the lower supply. At ff and 85 C a w = 1, l = 0.15 PMOS then reads 565 nA, against 9 pA at
l = 0.5 um. The resonator had four such first stages: the PD inverter (XM1), the FTRIM inputs of the
bank NORs (XM34, XM40, XM46, XM52, XM58, XM64) and, in the Q cell, the QTRIM code inverters (XM7,
XM9, XM11, XM13). The SHORT inputs of the NORs were already 0.5 um long.

## Fix

Every first VDDA stage on a VDDD-level net now has an input PMOS of l = 0.5 um. A longer PMOS is
weaker and pulls the switching point down, so the inverters' PMOS is also twice as wide (w = 2).
The NOR's FTRIM PMOS stays 1 um wide, because it sits in series with the SHORT PMOS and more width
there moves the switching point by less than 20 mV. The NMOS devices are unchanged.

Switching points from a dc sweep of each gate alone, with VDDD equal to VDDA (schematic):

| Gate | Input PMOS | tt | ss | ff |
|---|---|---|---|---|
| inverter, before | w = 1, l = 0.15 | 0.880 V | 0.806 V | 0.937 V |
| inverter, after | w = 2, l = 0.5 | 0.740 V | 0.693 V | 0.768 V |
| NOR, FTRIM input, before | w = 1, l = 0.15 | 0.834 V | 0.799 V | 0.838 V |
| NOR, FTRIM input, after | w = 1, l = 0.5 | 0.718 V | 0.693 V | 0.713 V |

Each gate keeps at least 0.69 V of margin for a low input and 0.94 V for a high one at 1.71 V.
The l = 0.5 PMOS has a larger threshold than the short one, so even w = 8 only brings the
inverter to 0.776 V at tt.

## Power-down current

The resonator's own VDDA current in power-down was measured at ff and 85 C with QTRIM = 15 and
FTRIM = 63, which puts every code input high, from a transient of the resonator subcircuit with the
bias block on its own supply (averaged over 2 to 3 us, schematic):

| VDDA | VDDD | Before | After |
|---|---|---|---|
| 1.89 V | 1.71 V | 2050.8 nA | 0.81 nA |
| 1.71 V | 1.89 V | 16.95 nA | 0.74 nA |

## Divider dummies of the Q cell

The dummy switches XM22, XM25, XM28, XM31, XM34, XM37, XM40 and XM43 take QTRIM directly, but their
sources sit on the cascode drains (G0P to G3N), not on VDDA. With QTRIM = 15 their gates are high
and their sources are at most at the node's level. At ff and 85 C the eight together carry under
3e-17 A in power-down at either split, and 1.14 pA running with VDDA 1.89 V and VDDD 1.71 V (0.0012 pA
the other way round), so none conducts and none was changed.
