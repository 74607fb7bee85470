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
is named beside it. Each was run with `signoff sim signoff/kaybandpass.toml BENCH --corner C`.

RESULTS_TABLE

The comparator offset is a stretch row and gates nothing. The rows that are not met yet, and
the parts of the design that are not built yet (the model, the layout, the logic bench and the
flow), are listed in `signoff/pending`, which CI prints.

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
`benches/trim.py` shows the search: FTRIM closest to 10.7 MHz, then the QTRIM whose 1/Q is
closest to 1/170, repeated until neither changes. It then holds the codes and checks f0, Q and
the free ringing at 1.71 V and 1.89 V as well, because a supply change after trimming must not
start an oscillation.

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
