# Trim and wake-up curves

FTRIM switches binary-weighted MIM units onto both resonator nodes, so f0 falls as the code rises.
QTRIM steers a share of the Q cell's negative conductance onto node B, so 1/Q falls by an even step
at each code. The trim search chooses both codes at the corner's supply and judges them over 1.71
to 1.89 V. After PD falls, the bias tree and every Gm tail must settle within 2% of their final
current by 1.2 us, at the slow corner and -40 C.

Every figure and plot here comes from ngspice with the resonator simulated from its extracted
layout (capacitance only). The bias tree, DAC, comparator, clock gate, delay and sequencer are
simulated from their SPICE netlists, which is why signoff reports the rows as met on the schematic.

## f0 against FTRIM

The trim_curves bench runs the trim search, then measures f0 and Q from the ac response of node B
at every FTRIM code with QTRIM held at the chosen code. The resonator carries its real loads (the
DAC outputs and the comparator input) and the supply is the corner's.

![f0 against FTRIM at tt](f0_ftrim.png)

| Figure at tt, 1.8 V, 27 C | Value |
|---|---|
| f0 at FTRIM 0 | 14.887 MHz |
| f0 at FTRIM 63 | 7.529 MHz |
| Span of f0 over the bank | 1.977 |
| Largest step | 1.77% (FTRIM 1 to 2) |
| Least step | 0.71% (FTRIM 61 to 62) |
| Step near the chosen code | 1.15% (FTRIM 24 to 26) |
| Chosen codes | FTRIM 25, QTRIM 7 |
| f0 at the chosen codes | 10.643 MHz (-0.54%) |
| Q over the FTRIM sweep at QTRIM 7 | 208 to 233 |

f0 falls at every step, which the trim search assumes (row ftrim_monotonic). The search kept FTRIM 25
over FTRIM 24 (10.765 MHz at 1.8 V) because its worst f0 error over 1.71 V, 1.8 V and 1.89 V is the
lesser, 0.647%.

## Q against QTRIM

The same bench measures Q at every QTRIM code with FTRIM held at the chosen code. The plot shows 1/Q,
which falls by a nearly constant step and passes through zero where the resonator starts to
oscillate, with Q marked on the right-hand axis.

![Q against QTRIM at tt](q_qtrim.png)

| Figure at tt, 1.8 V, 27 C | Value |
|---|---|
| Q at QTRIM 0 (native) | 27.6 |
| Q at the chosen QTRIM 7 | 208.5 |
| Mean step of 1/Q | 0.00456 a code |
| Q at QTRIM 8 | 2728 |
| Q at QTRIM 9 to 15 | -238 to -31 (self-oscillating) |
| f0 from QTRIM 0 to 15 | 10.697 to 10.599 MHz |

Note that more than one code past the chosen QTRIM makes the resonator oscillate at this corner, so
you must take QTRIM from the search at each corner and temperature rather than from a fixed table. QTRIM
also pulls f0 down by 0.9% over its range, which is why the search repeats FTRIM and QTRIM until
neither changes.

## Wake-up

The wakeup bench releases PD at a falling CLK edge with the clock running and watches the
resonator's own supply current (the sum of every Gm cell's tail and the Q cell) and the tail gate
line VBT. The plot shows both as a mean over one clock, since the DAC and comparator kick the supply
at every edge. The shaded band is 2% either side of the final current at ss, and the red line lies
1.2 us after PD falls.

![Gm bias after power-down at ss and tt](wakeup.png)

| Corner | Resonator current at the end | Settled within 2% after | Limit |
|---|---|---|---|
| ss, 1.71 V, -40 C, resistors and capacitors high | 776.1 uA | 0.644 us | 1.2 us |
| tt, 1.8 V, 27 C | 750.5 uA | 0.595 us | 1.2 us |

## Making the curves

Run `make setup` once, then:

```
make curves
```

The target builds the sequencer netlist and the resonator layout, then runs `signoff sim` on the
curves configuration (`curves/curves.toml`), which CI does not run. The trim_curves bench runs at tt and the wakeup bench at
ss and tt, on two cores at most, into `build/curves/`. `scripts/plot_curves.py` then reads
`trim_curves.csv` from the trim_curves run folder and `bias.txt` from each wakeup run folder, and
writes the three PNGs into `doc/`. Each PNG names its input files in its Source text field.

The figures and plots in this document come from one `make curves` run of the circuit at commit
a64ab31. It took 11 minutes of wall time on two cores while other simulations shared the machine.
The trim_curves run took 3.7 minutes beside the two wakeup runs, which took 5.2 minutes (tt) and
5.5 minutes (ss) one after the other.
