# Bank gate drivers kicked the supply at clock 56

With the bank NOR's FTRIM inputs lengthened to 0.5 um for the split supplies, the wakeup bench read
bias_settling of 1.29 us at ff on the extracted resonator, against 1.2 us, while the schematic read
0.49 us. The bench judges the resonator's own supply current averaged over one clock, and that
average stepped 2.01% above its final value for one clock at 1.29 us, when SHORT falls on clock 56.
The bias itself had settled by 0.56 us.

## Cause

When SHORT falls, each NOR whose FTRIM bit is 0 raises its BANKB line through two 0.5 um PMOS
devices in series, and the line carries about 20 fF of extracted wire. BANKB then rises over a few
nanoseconds, and the minimum driver behind it (XM37, w = 1, l = 0.15, against an NMOS of
w = 0.5) conducts from VDDA to VSS for that time while it discharges the bank's gate line. At ff,
with FTRIM 43, two bits switch, and the supply drew about 500 fC more than in the clocks around it
(a peak near 900 uA against 733 uA). On the schematic BANKB carries no wire, so it rises at once and
nothing shows.

Scratch runs of the wakeup bench at ff on the extracted resonator, each with the layout redrawn:

| Change | bias_settling | Clock-averaged step at clock 56 |
|---|---|---|
| as drawn (NOR inputs l = 0.5 um) | 1.292 us | +2.01% |
| NOR PMOS devices widened to 3 um | 1.305 us | over 2% |
| driver PMOS l = 0.5 um | 0.555 us | +1.81% |
| driver PMOS l = 1 um | 0.555 us | +1.75% |
| driver PMOS l = 0.5 um, NOR's SHORT NMOS l = 0.5 um | 0.555 us | +1.81% |

Wider NOR devices made it worse, because they add load to SHORT and crossbar current in the NOR.

## Fix

The six driver PMOS devices (XM37, XM43, XM49, XM55, XM61, XM67) are now l = 0.5 um. They only turn
the bank on when PD rises, where a slower edge costs nothing. The rest of the step at clock 56,
about 1.8% of the resonator's current for one clock, comes from the release itself (SHORT's own
charge and the nodes starting to move) and not from the drivers, because neither a longer driver
nor a weaker NOR moves it. It leaves about a tenth of the 2% band at ff. Note that the row's proxy,
the supply current over a clock, sees this switching charge although no bias current moves.
