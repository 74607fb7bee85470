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

Every figure below comes from ngspice on the schematic (the SPICE netlists in `cells/`, with
junction areas and estimated wire loads, no extracted layout). The bench that made each figure
is named beside it, and the corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, resistors and
capacitors high) and ff (1.89 V, 85 C, resistors and capacitors low).

| Figure | Result | Limit | Bench |
|---|---|---|---|
| SNDR in 10.7 MHz +/- 1 MHz, -3 dBFS tone, whole circuit | 30.6 dB at tt, 26.7 dB at ss, 31.7 dB at ff | at least 18 dB | modulator |
| Capacitor release and VALID, whole circuit | clock 56 and clock 64 at every corner | 56 and 64 | modulator |
| Active supply current, whole circuit | 0.873 mA at tt | at most 2 mA | modulator |
| Bit-stream tone for a -3 dBFS input | -2.77 dBFS at tt, -3.11 at ss, -2.17 at ff (not met) | -3 +/- 0.2 dBFS | modulator |
| f0 error after trim, worst of 1.71 V, the corner's supply and 1.89 V | -0.79% to +0.96% | +/- 1% | trim, 3 corners at -40, 27 and 85 C |
| Q after trim, ac and ringing | at least 100.8 (ac) and 101.6 (ringing) | at least 60 | trim |
| f0 spread before trim | 0.30% sigma/mean, 30 samples | at most 0.6% | resonator |
| Native Q (QTRIM = 0) | 16.9 to 38.0 | 16 to 60 | resonator |
| Common-mode loop phase margin | 45.0 degrees at ff, 51.6 at tt | at least 45 degrees | loops |
| Chord Gm at the node peak | 0.994 of small-signal at ff | at least 0.99 | gm_sweep |
| Tail shift for a 15 mV reference offset | 1.6% | under 10% | cm_offset |
| Single DAC symbol at node B, clocks n+2 and n+4 | +0.376 V and -0.351 V at tt | sign and shape | symbol |
| Bias settling after power-down | 0.63 us at ss | at most 1.2 us | wakeup |
| Power-down current, clock running | 0.23 uA at ff | at most 2 uA | pd |
| Comparator offset sigma (stretch) | 7.5 mV, 30 samples | at most 5 mV | comparator |

The figures come from one `make check` run on a clean clone, which took 29 minutes on 8 cores
and ended `SIGNOFF OPEN`. Each whole-circuit transient of 64 + 512 clocks took about 22 minutes
of one core (transient_s in the modulator bench). The spectrum in `doc/spectrum_tt.png` was plotted by
`scripts/plot_spectrum.py` from the bit stream of that run's modulator bench at tt.

![Bit-stream spectrum at tt](doc/spectrum_tt.png)

The comparator offset is a stretch row and gates nothing. The rows that are not met yet, and
the parts of the design that are not built yet (the model, the layout, the logic bench and the
flow), are listed in `signoff/pending`, which CI prints. The notes in `doc/notes/` give the cause
of each miss, and `doc/design_review.rst` lists the review findings with the bench that covers
each.

## Using it

You need the tools that this machine provides: ngspice 45 with its shared library, Yosys with
read_slang, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. signoff judges every bench against the locked limits in
`signoff/kaybandpass.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the whole circuit at the typical corner and plot its spectrum to `doc/spectrum_tt.png`:

```
make typical
```

Run the measurement tests and the whole sign-off, as CI does:

```
make check
```

Both commands install what they need first (`scripts/setup.sh`: system packages that are
missing, and this package with pytest and matplotlib). `.ci/run` calls `make check` and prints
its own run time.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | Analog supply, 1.71 to 1.89 V |
| VDDD | supply | Digital supply, same range |
| VSS | ground | Ground and substrate |
| VINP, VINN | input | IF input, DC coupled, common mode 1.0 V, full scale 127 mV peak differential |
| IBIAS | input | 10 uA reference current sunk by the macro, opened in power-down |
| CLK | input | 42.8 MHz clock, may run in power-down |
| PD | input | Power-down, active high, asynchronous |
| FTRIM0 to FTRIM5 | input | Static f0 trim code |
| QTRIM0 to QTRIM3 | input | Static Q trim code |
| DOUT | output | Bit stream, 1 when V(BP) > V(BN), low in power-down |
| VALID | output | High from the 64th rising CLK edge after PD falls |

A full-scale tone (0 dBFS) is a bit-stream sine of amplitude 1, and every dBFS figure is read at
the bit stream. After PD falls the resonator capacitors stay shorted until clock 56, and VALID
rises on clock 64, where clock n is the n-th rising CLK edge after PD falls.

## Trimming

FTRIM switches binary-weighted MIM units onto both resonator nodes, and f0 falls as the code
rises. QTRIM steers 0 to 15 sixteenths of the Q cell's negative conductance onto node B, and
1/Q falls by about Gm/210 at each step. You choose both codes at each corner and temperature.
`benches/trim.py` shows the search: FTRIM closest to the f0 target, then the QTRIM whose 1/Q is
closest to 1/170, repeated until neither changes. It then holds the codes and checks f0, Q and
the free ringing at 1.71 V and 1.89 V as well, because a supply change after trimming must not
start an oscillation.

With the codes held, f0 rises by about 3%/V of supply. Trim at supply V to a target of
10.7 MHz x (1 + 0.03 (V - 1.8 V)), so that f0 stays centred over the supply range.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level kaybandpass.spice |
| rtl/ | The wake-up sequencer |
| scripts/ | Sequencer synthesis and its SPICE netlist writer, set-up, plots |
| benches/ | ngspice decks and the trim and modulator scripts |
| kaybandpass/ | Measurement code: raw reader, SNDR, tone fit, resonance fit, DAC pulse area, trim search |
| signoff/ | The locked limits copy, the configuration and the pending list |
| tests/ | pytest tests of the measurement code |
| doc/ | Design review, design notes and plots |
