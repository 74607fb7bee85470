# kaybandpass

kaybandpass is a hard macro for a narrowband radio receiver on SKY130. It is a second-order
continuous-time band-pass sigma-delta modulator that turns a 10.7 MHz IF into a one-bit stream
at 42.8 MHz (f0 = fs/4), with one clock of loop delay. The loop filter is a Gm-C gyrator
resonator derived from the discrete-time prototype z^-2 / (1 + z^-2) by the impulse-invariant
transformation (Hsu, "A 70 MHz CMOS Band-pass Sigma-Delta Analog-to-Digital Converter for
Wireless Receivers", sections 2.6 and 3.4). A two-output NRZ DAC feeds both resonator nodes, so
that a symbol delayed by one clock gives the z^-2 loop. A power-down pin and a fixed wake-up let
the radio duty-cycle its IF path.

```
 VINP/VINN --> Gm_in --> node A --> Gm_AB --> node B --> comparator --> TSPC DFF --+--> DOUT
                          ^  <-- Gm_BA (-) <--'  ^  Q cell    (SR latch)           |
                          |                      |                                 |
                          '---- DAC out A <------+---- DAC out B <-----------------'
 IBIAS --> bias --> Gm tails, Q cell, DAC currents, VCM        FTRIM --> C_A, C_B banks
 CLK --> clkgen (blocked in PD) --> DFF clock (early tap), comparator clock, sequencer clock
 PD --> bias, clkgen, comparator, DFF, sequencer --> SHORT (resonator capacitors), VALID
```

## Results

Every figure below comes from ngspice or from the loop model. The resonator core is simulated from
its extracted layout (capacitance only) in every bench, and the other blocks from the SPICE
netlists in `cells/`, with junction areas and estimated wire loads. The bench of
`signoff/kaybandpass.toml` that made each figure is named beside it, and the corners are tt (1.8 V,
27 C), ss (1.71 V, -40 C, resistors and capacitors high) and ff (1.89 V, 85 C, resistors and
capacitors low). [The datasheet](doc/datasheet.md) gives the same figures as minimum, typical and
maximum, with the pins, the trim procedure and the curves.

| Figure | Result | Limit | Bench |
|---|---|---|---|
| SNDR in 200 kHz at -3 dBFS, loop model, 65,536 clocks | 55.9 dB at ss (57.2 at tt, 56.1 at ff) | at least 45 dB at ss (stretch 48) | model |
| f0 error left by FTRIM chosen from the model's bit stream, worst of eight searches over 1.71 to 1.89 V | -0.65% to +0.41% | +/- 1% | model |
| Transistors' tone less the model's, same 512 clocks | +0.04 to +0.06 dB | within 0.5 dB | modulator |
| Transistors' SNDR less the model's, same 512 clocks in +/-1 MHz | +0.90 dB at tt, +1.05 at ss, -1.86 at ff | within 2 dB | modulator |
| SNDR in 10.7 MHz +/- 1 MHz, -3 dBFS tone, whole circuit, 512 clocks | 29.2 dB at tt, 31.0 dB at ss, 28.7 dB at ff | at least 18 dB | modulator |
| Bit-stream tone for a -3 dBFS input | -2.93 dBFS at tt (full scale follows the resistor corner elsewhere) | -3 +/- 0.2 dBFS at tt | modulator |
| Capacitor release and VALID, whole circuit | clock 56 and clock 64 at every corner | 56 and 64 | modulator |
| Active supply current, whole circuit | 0.888 mA at tt | at most 2 mA | modulator |
| f0 error after trim, worst of 1.71 V, the corner's supply and 1.89 V | -0.65% to +0.66% | +/- 1% | trim, 3 corners at -40, 27 and 85 C |
| f0 error after a release from power-down, with the bank plates as the node swing pumps them | -0.62% to +0.80% | +/- 1% | trim |
| Q after trim, ac and ringing after a release | at least 88.3 (ac) and 87.4 (ringing) | at least 60 | trim |
| f0 drift with temperature, codes held | -0.068 to -0.086 %/C | a goal of 0.03 %/C (not met) | trim |
| f0 spread before trim | 0.31% sigma/mean, 30 samples | at most 0.6% | resonator |
| Native Q (QTRIM = 0) | 19.6 to 50.3 | 16 to 60 | resonator |
| Common-mode loop phase margin | 62.0 degrees at ff, 73.3 at ss | at least 45 degrees | loops |
| Bias settling after power-down | 0.65 us at ss (0.60 at tt, 0.56 at ff) | at most 1.2 us | wakeup |
| Power-down current, clock running, QTRIM = 15 | 0.131 uA at ff; 0.095 and 0.131 uA with VDDA and VDDD 0.18 V apart either way | at most 2 uA | pd |
| DAC unit current | 9.96 to 9.98 uA at tt | 10 uA within 1% | headroom |
| Least VDS - VDSAT over the 0 dBFS node swing, DAC steering switches included | 17.8 mV at ss, 43.6 mV at ff | at least 0 | headroom |
| DAC symbol charge difference, loads at -0.5, 0 and +0.5 V | 0.057% to 0.074% of a symbol; 0.210% at worst in 30 mismatch samples (not met) | at most 0.1% | dac |
| Chord Gm at the 0 dBFS node peak (0.50 V) | 0.9884 of small-signal at ff (not met), 0.9949 at tt | at least 0.99 | gm_sweep |
| Current pushed between node A's two loops | 8.5%, 3 sigma of 30 samples | at most 10% | cm_offset |
| Single DAC symbol at node B, clocks n+2 and n+4 | at least +0.34 V, third-sample ratio 0.67 to 0.92 | sign and shape | symbol |
| Comparator offset sigma (stretch) | 3.3 mV, 30 samples | at most 5 mV | comparator |
| Sequencer against its reference model, and its reset test | 0 failures, 0 unknown outputs (RTL and gate netlist) | 0 | logic |
| Sequencer through the stock OpenROAD flow | 0 violations, slack 0.83 ns (slow) and 0.27 ns (fast) | 0, at least 0 | flow |
| Drawn resonator alone: DRC, LVS, trimmed f0 | clean, matched, within +/- 1% at every corner and temperature | +/- 1% | resonator.toml |
| SNDR in 200 kHz over 4096 clocks, whole circuit against the noiseless model | 59.3 against 50.8 dB at ss and 59.3 against 57.4 dB at ff, before the model's swing terms; the model spreads by 15 dB over tone phases (not settled) | within 2 dB | make channel |

Every figure in the table comes from one `make check` run on a clean clone with an empty HOME,
as CI runs it, except the split-supply power-down figures, which come from `signoff sim` of the pd
bench at ff (doc/notes/split-supplies.md), and the last row, which comes from `make channel` on
the design before the split-supply changes. The run took 28 min 24 s of wall time and 146 minutes
of CPU on 8 cores with nothing else on the machine, and ended `SIGNOFF OPEN` for
`signoff/kaybandpass.toml` (every failing row is on the pending list, and the three planted faults
were caught) and `SIGNOFF PASS` for `signoff/resonator.toml`. The model takes every parameter from
block runs that its own bench makes at the corner, at the codes of its own trim search: the
resonator's two nodes fitted to ac runs, the Gm cells' transfer as the loop drives them, each
node's capacitance against its swing, the comparator's offset and hysteresis, each DAC output's
currents, switching delays and transition charge with its slope against the node voltage, the
clock taps' skew, and an input noise density from .noise, which is an estimate. Each
whole-circuit transient of 64 + 512 clocks took 13 to 14 minutes of one core on the extracted
resonator (transient_s) with the other runs beside it. The spectrum in `doc/spectrum_tt.png` was
plotted by `scripts/plot_spectrum.py` from the bit stream of the modulator bench at tt (`make
typical`). The crossings of the supply, temperature and passive ranges are in `doc/crossings.md`.

![Bit-stream spectrum at tt](doc/spectrum_tt.png)

The comparator offset and sndr_stretch are stretch rows and gate nothing. The rows that are not
met are listed in `signoff/pending`, which CI prints. The notes in `doc/notes/` give the cause of
each design failure met on the way, and `doc/design_review.rst` lists the review findings with the
bench that covers each.

## Using it

You need the tools that this machine provides: ngspice 45 with its shared library, Yosys with
read_slang, Icarus Verilog, KLayout's Python module in `$PYTHON_EXE`, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs Magic, netgen and KLayout
for the drawn resonator. signoff judges every bench against the locked limits in
`signoff/kaybandpass.limits.toml` and `signoff/resonator.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Run the whole circuit at the typical corner and plot its spectrum to `doc/spectrum_tt.png`:

```
make typical
```

It prints every row that the run judges. A missed row is printed with its open item from
`signoff/pending`, and the spectrum is still drawn. The command fails only when the run itself
fails, for example when a deck crashes or no bit stream is written.

Run the measurement tests and the whole sign-off, as CI does:

```
make check
```

Both commands install what they need first (`scripts/setup.sh`: system packages that are
missing, and this package with pytest and matplotlib; the layout's own environment with
gdsfactory 8.32.2 in `build/venv`). `.ci/run` calls `make check` and prints its own run time.
Longer runs are make targets outside CI, and their results are recorded in `doc/`:

| Target | What it runs | Results |
|---|---|---|
| `make crossings` | each block's short bench at the two crossings of the supply, temperature and passive ranges | `doc/crossings.md` |
| `make curves` | f0 against FTRIM, Q against QTRIM and the bias settling after power-down | `doc/curves.md` |
| `make level-sweep` | SNDR against input level on the model at ss | `doc/sndr_level_ss.png`, the datasheet |
| `make low-level` | whole circuit and model at -40 dBFS at tt | the datasheet |
| `make excess-delay` | what equal DAC weights cost under the loop's excess delay, on the model | `doc/notes/dac-weights-excess-delay.md` |
| `make channel` | whole circuit at ss and ff for 4096 clocks after VALID, judged in the 200 kHz channel and in +/-1 MHz against the model, with its eight 512-clock segments | the datasheet, `doc/notes/ff-sndr-agreement.md` |
| `make degeneration-drift` | the Gm cell's drift with part of its degeneration in res_xhigh_po, on the kit's own ngspice library | `doc/notes/f0-temperature-drift.md` |
| `make dout-study` | what the bit stream shows of f0 and Q, on the ideal loop model | `doc/notes/dout-trim.md` |
| `make flow` | the sequencer through the stock OpenROAD flow | `build/flow` |

## Pins and trimming

The pins, operating conditions, trim procedure and wake-up timing are in
[the datasheet](doc/datasheet.md).

## Layout

The resonator core is drawn by `layout/resonator.py` with the kit's own KLayout PCells, and
`make layout` writes `build/layout/resonator.gds` (gdsfactory 8.32.2 is installed in `build/venv`
on the first run). It measures 266 by 621 um (0.165 mm2), with its devices in one column beside
the capacitor array, so about half of that area is empty; a compact floorplan will come when the
other blocks are drawn and the macro is assembled. The gyrator pair is interdigitated in common
centroid device by device, the input pairs and PMOS cascodes share their diffusion, and the node
capacitors are one MIM unit placed 368 times with A and B units interleaved and ringed by dummies.
The bank switches' gates are driven through a NOR with SHORT, so the whole bank is on until
clock 56. Every bench simulates the
resonator from its extraction. `signoff/resonator.toml` judges the drawn resonator alone (DRC, LVS,
the trimmed f0 at every corner and temperature, and a planted missing via that LVS must catch).
The fet PCells' npc is widened to 0.1 um about every gate contact (the kit's licon.15). The
sign-off deck, sky130A_mr.drc, does not run that rule, so `tests/test_layout_rules.py` runs the
kit's sky130A.lydrc with its front-end rules on and judges licon.15 alone. That deck also prints
markers of licon.7, capm.2b, capm.3 and m4.5ab on the resonator, which have not been examined
(doc/notes/npc-poly-contact.md).

![Resonator layout](doc/resonator_layout.png)

## Sequencer place and route

The wake-up sequencer in `rtl/sequencer.sv` is placed and routed by the kit's stock OpenROAD flow
on sky130hd with a 23.364 ns clock and a 5% derate on every cell and net. It is timed at two
Liberty corners that enclose the supply and temperature ranges: ss at -40 C and 1.60 V (slow) and
ff at -40 C and 1.95 V (fast). `make flow` runs it in `build/flow`, and the `flow` bench of
`signoff/kaybandpass.toml` runs the same script. One run of that bench alone
(`signoff sim signoff/kaybandpass.toml flow`) took 2.5 minutes on 2 cores and gave:

| Figure | Result | Limit |
|---|---|---|
| Detailed-route DRC and antenna violations | 0 | 0 |
| Worst setup or hold slack, slow corner | 0.83 ns (hold) | at least 0 |
| Worst setup or hold slack, fast corner | 0.27 ns (hold) | at least 0 |

PD is asynchronous to CLK, so its release is only bounded to half a clock period, and that bound
sets the setup slack (11.0 ns at the slow corner).

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and
the row named must then fail.

| Fault | Slip | Caught by |
|---|---|---|
| dac_b_gates_exchanged | DAC output B's steering gates crossed, so a symbol first moves node B the wrong way | symbol_first (symbol bench) |
| dac_a_gates_exchanged | DAC output A's steering gates crossed, which trim does not see | sndr (model bench at ss) |
| bank_switch_via | a missing via on a capacitor bank switch in the drawn resonator | LVS (resonator.toml) |
| sequencer_short_late | SHORT released on clock 57 instead of 56 | logic_bench (logic bench) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level kaybandpass.spice |
| rtl/ | The wake-up sequencer |
| scripts/ | Sequencer synthesis and its SPICE netlist writer, set-up, plots |
| benches/ | ngspice decks, the trim, model, modulator and logic benches and the model's block runs |
| kaybandpass/ | Measurement code (raw reader, SNDR, tone fit, resonance fit, DAC pulse area, trim search), parameter fits and the loop model |
| layout/ | The resonator layout script and its plot |
| flow/ | The sequencer's OpenROAD flow configuration, constraints and run script |
| crossings/ | The configuration of the crossings, run by `make crossings` outside CI |
| curves/ | The configuration of the trim and wake-up curves, run by `make curves` outside CI |
| sweeps/ | The configuration of the low-level check, run by `make low-level` outside CI |
| signoff/ | The locked limits copies, the configurations and the pending list |
| tests/ | pytest tests of the measurement code and the model, and the planted faults |
| doc/ | Design review, design notes and plots |
