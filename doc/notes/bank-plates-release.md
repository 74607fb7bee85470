# Trim bank: off bottom plates after a release from power-down

The trim search measures f0 in an ac run at the DC operating point, where the bottom plate of
every switched-off bank unit sits at VSS, because its only DC path is the leakage of its own off
switch. The radio runs the macro after a wake-up instead. With the nodes held at VSS in
power-down, they rose to their common mode of about 1.07 V within a microsecond of PD falling,
and each off plate followed its node through the unit's MIM capacitance. Nothing pulls it back
but that leakage, so it stayed up for a fraction of a second. The off switch's junction
capacitance, which is in series with the unit, fell, and f0 rose.

## The fault, measured

The trim bench's ringing transient now starts in power-down, releases PD, releases SHORT at
clock 56 (1.30 us later) and kicks node B 50 ns after that. f0 from the free ringing of node B
is compared with the ac run at the same codes. Before the fix:

| Netlist | Corner | FTRIM, QTRIM | f0, ac | f0 after release | Shift |
|---|---|---|---|---|---|
| schematic | tt | 25, 7 | 12.6123 MHz | 12.6741 MHz | +0.49% |
| extracted | tt | 25, 7 | 10.6426 MHz | 10.6804 MHz | +0.36% |
| extracted | ss | 13, 7 | 10.7142 MHz | 10.7700 MHz | +0.52% |
| extracted | ff | 43, 0 | 10.7779 MHz | 10.7957 MHz | +0.17% |

The shift is largest at low codes, where more units are off, and it adds to a trim residual of up
to 0.85%.

## A hold level that did not work

Holding the nodes near their running common mode in power-down was tried first on the schematic:
four minimum PMOS switches on PDB tied the nodes to a subthreshold stack (one PMOS diode over three
NMOS diodes), which sat within about 50 mV of the running common mode at every corner and supply
and was sized for about 20 nA at ff. It cut the shift at tt only from +0.49% to +0.26%. Each Gm cell's load
gate is held at VDDA in power-down, so at release the tails come up before the loads, and node A
fell to VSS 0.3 us after PD fell before its loop pulled it back. The off plates followed it down
to about -0.33 V, where the off switch conducts with its drain below VSS and charges the plate, and
then rose with the node to +0.66 V to +0.76 V. Starting from VSS, as the loops were designed to do,
avoids that dip, so the hold level was dropped.

## Fix

The nodes still start from VSS, and SHORT now turns every bank unit on until clock 56. Each FTRIM
bit reaches its four switch gates through a NOR with SHORT and an inverter on VDDA (XM33 to XM68).
The plates therefore stay at VSS while the nodes rise and settle, and the off switches open at
clock 56 with their plates at the level that the ac run sees. Only the charge of the switch turning
off is left on the plate, -10 to -40 mV, which the off switch's own leakage removes.

| Netlist | Corner | FTRIM, QTRIM | f0, ac | f0 after release | Shift |
|---|---|---|---|---|---|
| schematic | tt | 25, 7 | 12.6123 MHz | 12.6127 MHz | +0.003% |
| extracted | tt | 25, 7 | 10.5997 MHz | 10.5997 MHz | 0.000% |
| extracted | ss | 13, 7 | 10.6689 MHz | 10.6689 MHz | 0.000% |
| extracted | ff | 43, 0 | 10.7374 MHz | 10.7386 MHz | +0.011% |

Nothing new sits on a node while the macro runs, so the fix adds no node loss to the Q budget, and
the gate drivers are static CMOS that draw only leakage. In power-down SHORT is high, and each NOR's
SHORT-driven PMOS alone stands off VDDA. At minimum length those six devices raised the pd bench's
analog line at ff from 0.210 uA to 0.311 uA, so they are drawn 0.5 um long, and the line reads
0.210 uA again. During the wake-up the nodes carry the whole bank, so the common-mode loops charge
about twice the capacitance, and the nodes still settle well before clock 56 at every corner. The taller device rows lengthen the node trunks, which adds 9 to 13 fF
of extracted wire to each node and lowers f0 at fixed codes by about 0.4%, one FTRIM step or less.

At ss, with FTRIM 13 and the bank on during the wake-up, both nodes stay near VSS for 0.4 us, rise
with node B overshooting to 1.33 V, and sit within 1 mV of their final common mode from 0.8 us, half
a microsecond before SHORT falls. At ff node B overshoots to 1.63 V and settles by 0.6 us.

The trim bench prints the f0 of the transient after release as `f0_release_error_pct`, its error
from 10.7 MHz and the worst over 1.71 V, the corner's supply and 1.89 V, and its shift from the
ac run as `f0_release_shift_pct`. q_ring comes from the same transient.

Trim bench on the extracted resonator after the fix (`f0_release_shift_pct` is the worst over the
supplies):

| Corner | FTRIM, QTRIM | f0_error_pct | f0_release_error_pct | f0_release_shift_pct | q | q_ring |
|---|---|---|---|---|---|---|
| tt, -40 C | 29, 7 | -0.529 | -0.533 | -0.004 | 105.4 | 104.9 |
| tt, 27 C | 24, 7 | +0.409 | +0.407 | +0.003 | 156.2 | 154.2 |
| tt, 85 C | 20, 6 | +0.654 | +0.686 | +0.038 | 100.6 | 99.5 |
| ss, -40 C | 13, 10 | -0.645 | -0.646 | -0.002 | 129.8 | 129.0 |
| ff, 85 C | 43, 3 | -0.445 | -0.437 | +0.008 | 95.7 | 94.9 |

