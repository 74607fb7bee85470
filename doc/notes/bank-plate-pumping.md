# Trim bank: off plates pumped by the node swing

Each bank unit is a MIM unit from its node to a bottom plate, which an NMOS switch ties to VSS
when its FTRIM bit is set. SHORT holds every unit on until clock 56, so an off plate opens near
VSS, the level at which the trim search's ac run sees it. The node swing then reaches the plate
through the unit. At 0 dBFS (0.50 V peak differential on node A, 0.25 V a side) the plate follows
with 0.241 V, so at each trough it goes about 0.24 V below VSS. The off switch then conducts with
the plate as its source and charges it, and the plate's mean rises until the charge that the
switch and the junctions pass over a cycle is zero. A higher plate leaves less junction
capacitance in series with the unit, so f0 rises. The trim bench's ringing transient ends 2.7 us
after SHORT falls and cannot see it.

## The pumped level

One unit of the drawn size (w = l = 3.95 um, and the 1.4 um switch with its junction areas) was
driven with the 0 dBFS swing through 100 ohm from an ideal sine source, a scratch drive. The gate
fell from VDDA to VSS in 2 ns at 200 ns and the swing started 100 ns later, with the node at rest
when the unit opened, as SHORT leaves it. Mean of the plate over one period (schematic devices,
2 ns steps):

| Time after opening | tt, 85 C | ff, 85 C | tt, 27 C | ss, -40 C |
|---|---|---|---|---|
| 1 us | -0.8 mV | +12.8 mV | -12.9 mV | -10.5 mV |
| 10 us | +44.1 mV | +74.3 mV | -2.2 mV | -10.3 mV |
| 100 us | +113.7 mV | +141.9 mV | +37.9 mV | -10.1 mV |
| 500 us | +153.3 mV | +160.0 mV | +78.3 mV | -9.1 mV |
| 1 ms | +161.4 mV | +160.3 mV | +95.5 mV | -8.0 mV |
| 2 ms | +163.7 mV | +160.3 mV | +111.0 mV | -6.1 mV |
| 3 ms | +163.8 mV | +160.3 mV | +118.5 mV | -4.5 mV |

At 85 C the plate settles within about 1 ms. At 27 C it is still rising after 3 ms: a 12 ms run
(4 ns steps) read 119.2 mV at 3 ms, 128.7 mV at 6 ms and 134.8 mV at 12 ms at tt, and 83.3 mV and
103.7 mV at 3 and 12 ms at ss, 27 C. At -40 C it moves by about 2 mV a millisecond, so it needs
seconds.

## The quiet line that was tried

The architecture (section Trim) names two fixes. The first puts the bank switches' sources on a quiet line of 0.3 to 0.4 V with the off
gates at VSS, so that a trough at about line minus 0.24 V never takes an off switch below
its source. The line came from a divider of five res_high_po_0p69 units (l = 26 um, 11.6 kohm
each at ff) under a 10/0.5 PMOS whose gate took PD. It read 0.355 V at tt, 0.337 V at ss and 1.71 V, and
0.372 V at ff and 1.89 V, and drew 32 uA running at ff. With its source on
the line the switch lost gate drive: one 1.4 um unit read 844 ohm at ss, -40 C (33.1 ps with the
39.24 fF unit at cap high), against 539 ohm (21.2 ps) on VSS, so each unit's switch was doubled
to 2.8 um (398 ohm, 15.6 ps).

The line does not work, for two reasons.

- The line does not set the off plate's dc level. With the gate 0.35 V under the line, the
  switch's channel leaks less than the plate's own drain junction, so in the ac run's operating
  point the plate sits at 50 mV (tt, 27 C), 72 mV (tt, 85 C), 111 mV (ff, 85 C) and 0.1 mV
  (ss, -40 C), not at the line. It is not ngspice's gmin: at ff with gmin at 1e-16 S the plate read
  114 mV. In the running macro the plate opens at the line instead, less the switch's charge: 300
  mV at tt, 85 C, 310 mV at ff, 85 C and 292 mV at ss, -40 C, from where it moved to 237, 272 and
  259 mV after 3 ms of swing. So the plate's level differs between the ac run and the running
  macro by more than on VSS, and now at -40 C too, where nothing was pumped before.
- The doubled switch has twice the junction capacitance. At tt, 85 C one off unit reads 2.383 fF
  at 70 mV and 2.168 fF at 308 mV, a change of 0.215 fF, against 1.255 fF at 0 V and 1.190 fF at
  157 mV (0.065 fF) for the 1.4 um switch on VSS.

Any switch with its gate off rectifies the swing in the same way, wherever its source sits. The
only element that would hold the plate at a line without rectifying is a linear resistor of many
gigaohms, which the kit does not have.

## Fix

The bank stays on VSS, and the trim bench counts the pumped level in `f0_release_error_pct`, the
figure of row f0_after_release. After its ringing transients, the bench finds the level at which
one unit's plate, swinging by its share of the 0.25 V node swing, passes no charge over a cycle.
The plate's conduction at 10.7 MHz follows its voltage, so the bench takes the plate's dc current
against voltage with the switch off (one dc sweep) and averages it over a cycle. This settled
level agreed with the long transients where they settle: 164.9 mV against 163.8 mV at tt, 85 C, and
160.7 mV against 160.3 mV at ff, 85 C. At 27 C and -40 C it gives the level that the plate
approaches over seconds (141.7 mV at tt, 27 C, 28.7 mV at ss, -40 C), which makes the count
pessimistic there.

The bench then measures one unit's capacitance at 10.7 MHz on, and off with its plate held at
VSS and at the settled level (through 1 Gohm, a fixture of that measurement alone). The shift of
f0 is the change of the off units' capacitance over the node's capacitance, which the search's own
bank step gives in units:

    shift = (63 - FTRIM) (C_off(0) - C_off(V)) s / ((C_on - C_off(0)) (1 + s FTRIM))

where s is the relative step of C per code from the two furthest codes that the search measured.
The f0 of each ringing transient is raised by that shift before the worst over the supply range
is taken. The extracted wire on each bank net lowers the plate's share of the swing and adds
capacitance that does not move, so the count is pessimistic by that too. The bench prints
`plate_pumped_v` and `f0_pumped_shift_pct` beside it. The dc sweep and the few ac points take about
one second of a trim run.

## Results

Trim bench on the extracted resonator (signoff/kaybandpass.toml, and crossings/crossings.toml for
the crossing):

| Corner | FTRIM, QTRIM | plate_pumped_v | f0_pumped_shift_pct | f0_error_pct | f0_release_error_pct | q | q_ring |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 29, 7 | 0.0530 | +0.0320 | -0.5322 | -0.5061 | 100.0 | 99.52 |
| tt, 27 C | 24, 7 | 0.1417 | +0.0853 | +0.4110 | +0.4931 | 145.8 | 144.1 |
| tt, 85 C | 20, 6 | 0.1649 | +0.1035 | +0.6633 | +0.7968 | 96.59 | 95.55 |
| ss, -40 C | 13, 10 | 0.0287 | +0.0292 | -0.6480 | -0.6229 | 118.5 | 117.7 |
| ss, 27 C | 9, 9 | 0.1160 | +0.1740 | +0.4390 | +0.6255 | 92.16 | 91.34 |
| ss, 85 C | 6, 9 | 0.1659 | +0.1983 | +0.4125 | +0.6825 | 88.52 | 87.46 |
| ff, -40 C | 54, 5 | 0.0818 | +0.0083 | +0.3106 | +0.3122 | 141.1 | 140.1 |
| ff, 27 C | 49, 4 | 0.1574 | +0.0463 | -0.6164 | -0.5757 | 124.1 | 123.0 |
| ff, 85 C | 43, 4 | 0.1607 | +0.0263 | -0.4130 | -0.3840 | 156.3 | 153.9 |
| ff, 85 C, 1.71 V, passives high | 5, 7 | 0.1628 | +0.1008 | +0.7113 | +0.8242 | 111.2 | 109.4 |

The shift is largest at low codes, where most units are off. The worst f0 after release is
+0.797% at tt, 85 C (0.20% inside the specification's 1%)
and +0.824% at the crossing (0.18% inside). Each trim run took 103 to 163 s of one core.
