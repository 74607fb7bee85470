# kaybandpass datasheet

kaybandpass is a hard macro on SKY130 that digitizes a 10.7 MHz IF to a one-bit stream at
42.8 MHz. It is a second-order continuous-time band-pass sigma-delta modulator: a Gm-C gyrator
resonator tuned to fs/4, a latched comparator, a TSPC flip-flop that gives the loop its clock of
delay, and a two-output NRZ current DAC that feeds both resonator nodes. The loop filter is the
impulse-invariant image of the discrete-time resonator z^-2 / (1 + z^-2), so the noise transfer
function 1 + z^-2 puts its notch at 10.7 MHz. The macro has a static f0 trim (FTRIM, 6 bits) and a
static Q trim (QTRIM, 4 bits), a power-down pin and a fixed wake-up: after PD falls the resonator
capacitors stay shorted until clock 56, and VALID rises on clock 64.

```
 VINP/VINN --> Gm_in --> node A --> Gm_AB --> node B --> comparator --> TSPC DFF --+--> DOUT
                          ^  <-- Gm_BA (-) <--'  ^  Q cell    (SR latch)           |
                          |                      |                                 |
                          '---- DAC out A <------+---- DAC out B <-----------------'
```

Every dBFS figure is read at the bit stream: a full-scale tone (0 dBFS) is a bit-stream sine of
amplitude 1.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | Analog supply |
| VDDD | supply | Digital supply (clock path, comparator, flip-flop, sequencer, DAC drivers) |
| VSS | ground | Ground and substrate |
| VINP, VINN | input | IF input, DC coupled, common mode 1.0 V |
| IBIAS | input | 10 uA reference current into the macro, opened in power-down |
| CLK | input | 42.8 MHz clock, may keep running in power-down |
| PD | input | Power-down, active high, asynchronous. PD is also the sequencer's only reset, so hold it high while VDDA and VDDD come up (see Power-down and wake-up) |
| FTRIM0 to FTRIM5 | input | Static f0 trim code, FTRIM0 is the least significant bit |
| QTRIM0 to QTRIM3 | input | Static Q trim code, QTRIM0 is the least significant bit |
| DOUT | output | Bit stream, 1 when node B is positive, low in power-down |
| VALID | output | High from the 64th rising CLK edge after PD falls, or from the 65th when a rising edge comes shortly after PD falls (see Power-down and wake-up) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.71 | 1.80 | 1.89 | V |
| VDDA - VDDD | -0.18 | 0 | +0.18 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 42.8 | | MHz |
| CLK edges (10% to 90%) | | 0.2 | | ns |
| IBIAS | | 10 | | uA |
| Input common mode | | 1.0 | | V |
| Input source resistance, each side | | 200 | | ohm |
| DOUT load | | 50 fF and one sky130_fd_sc_hd__dfxtp_1 | | |

The two supplies need not be equal or sequenced together, as long as PD is held high while they come
up. Each may sit anywhere in its range while the other does too. Every stage on VDDA that takes a
VDDD-level input (PD, SHORT, FTRIM, QTRIM) has an input PMOS of 0.5 um length, and the DAC takes
both of its switch gate levels from VDDA, so with the supplies 0.18 V apart either way at ff and 85
C the power-down current stays at 0.095 uA (VDDD low) and 0.131 uA (VDDA low), and the DAC's off
switch leaks at most 0.04% of its tail (pd and dac benches, doc/notes/split-supplies.md).

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, resistors and capacitors high) and ff (1.89 V,
85 C, resistors and capacitors low). Each figure names the bench of `signoff/kaybandpass.toml` (or
`signoff/resonator.toml`) that made it, and the Source column says whether it comes from the loop
model, from the circuit with the resonator simulated from its extracted layout (extracted), or from
SPICE netlists alone (schematic). The min and max columns are the least and greatest over the three
corners unless the row says otherwise. The figures come from the clean-clone CI run recorded in
the README, which runs the model at every corner.

| Parameter | Min | Typ (tt) | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|
| SNDR in 200 kHz at -3 dBFS, 65,536 clocks | 55.9 (ss) | 57.2 | 57.2 (tt) | dB | model | model |
| SNDR in 10.7 MHz +/- 1 MHz at -3 dBFS, 512 clocks | 28.7 (ff) | 29.2 | 31.0 (ss) | dB | extracted | modulator |
| Bit-stream tone for a 90 mV peak differential input | -3.39 (ss) | -2.93 | -2.22 (ff) | dBFS | extracted | modulator |
| Circuit's tone less the model's, same 512 clocks | +0.04 (tt) | +0.04 | +0.06 (ff) | dB | extracted and model | modulator |
| Full scale (peak differential input for 0 dBFS) | 113.9 (ff) | 122.5 | 128.0 (ss) | mV | model | model |
| Active supply current, VDDA + VDDD | 0.881 (ff) | 0.888 | 0.904 (ss) | mA | extracted | modulator |
| Power-down supply current, clock running, QTRIM = 15 | | | 0.131 (ff) | uA | extracted | pd |
| f0 after trim, error over 1.71 V to 1.89 V, -40 to 85 C | -0.65 | | +0.66 | % | extracted | trim |
| f0 after a release from power-down, same codes, bank plates pumped by the node swing | -0.62 | | +0.80 | % | extracted | trim |
| Q after trim (ac) | 88.3 | | | | extracted | trim |
| f0 drift with temperature, codes held | -0.086 | -0.076 | -0.068 | %/C | extracted | trim |
| f0 spread before trim, sigma over mean | | 0.31 | | % | schematic, 30 samples | resonator |
| Bias settling to 2% after PD falls | | 0.60 | 0.65 (ss) | us | extracted | wakeup |
| Capacitor release, clock after PD falls | 56 | 56 | 56 | | extracted | modulator |
| VALID, clock after PD falls | 64 | 64 | 64 | | extracted | modulator |
| Chord Gm at the 0 dBFS node peak, over small-signal | 0.9884 (ff) | 0.9949 | 1.0233 (ss) | | schematic | gm_sweep |
| DAC symbol charge difference over the node swing | 0.057 (ff) | 0.070 | 0.074 (ss) | % of a symbol | schematic | dac |
| Comparator offset, sigma | | 3.3 | | mV | schematic, 30 samples | comparator |
| Input-referred noise density at f0 | 107 (ff) | 112 | 115 (ss) | nV/sqrt(Hz) | extracted, estimate from .noise | model |
| Loop delay past one clock, comparator edge to DAC switching | 0.29 (ff) | 0.37 | 0.51 (ss) | ns | schematic | model |

The noise density is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the figure comes from a .noise run of the loaded resonator with the
clock stopped and the DAC holding one symbol, referred to the input through the resonator's own
gain. The model adds it to the input as seeded white noise.

## Full scale

Full scale is (4/pi) I_DAC,A / Gm_in. Gm_in follows the poly resistor corner and I_DAC follows the
reference current, so full scale moves with the process corner. The bit stream's tone for the same
90 mV input moves with it.

| Corner | Full scale (mV peak differential) | Tone for 90 mV (dBFS) |
|---|---|---|
| tt | 122.5 | -2.90 |
| ss | 128.0 | -3.40 |
| ff | 113.9 | -2.22 |

## In the channel

`make channel` runs the whole circuit at ss for 4096 clocks after VALID with a -3 dBFS tone
83.6 kHz above f0 (129/512 of fs, 10.7836 MHz) and judges it in the 200 kHz channel against the
model at the same codes, tone and clocks. The same bench was also run once at ff. Both runs were
made on the design before VDDA's PMOS inputs were lengthened and the bank switches were given
their own source line, with the loop model as it was before its Gm curve was refitted to the
cells as the loop drives them. Each transient took about 4120 s of one core.

| Figure | ss, transistors | ss, model without noise | ff, transistors | ff, model without noise |
|---|---|---|---|---|
| SNDR in 200 kHz | 59.3 dB | 50.8 dB (57.1 dB, mean of 12 tone phases) | 59.3 dB | 57.4 dB (62.6 dB, mean of 12 phases) |
| SNDR in +/-1 MHz | 29.9 dB | 29.7 dB (with noise, 16 seeds) | 32.1 dB | 30.7 dB |
| Image of the tone about f0 (2 f0 - f_in) | -75.0 dBc | -52.3 dBc | -89.4 dBc | -59.3 dBc |
| Third harmonic's alias (f0 - 3d) | -49.8 dBc | -43.4 dBc | -58.3 dBc | -57.6 dBc |

A tone at f0 + d leaves an image at f0 - d, because the one-bit fs/4 loop mirrors the input about
f0. The ideal loop leaves it at about -64 dBc for a -3 dBFS tone, and on this design the
transistors' image lies below the channel's noise at ss and ff. Its third harmonic aliases to
f0 - 3d. For d = 83.6 kHz that lies 251 kHz below f0, outside the channel, but for a tone within
33 kHz of f0 the alias falls inside it. At tt a 4096-clock run of the design review read the
image at -66.4 dBc, under the noise in the same bins (-65.9 dBc), and the alias at -61.9 dBc
(Design review, section Review of the radio-state repairs, F7).

In the channel one record of 4096 clocks is one draw of a chaotic loop: the noiseless model read
50.8 to 66.4 dB over twelve tone phases at ss (`scripts/channel_spread.py`), and the transistors'
59.3 dB lies above 58% of them. The channel SNDR that the specification binds is taken from the
model over 65,536 clocks.

## Low input levels

Below about -36 dBFS at tt and -39 dBFS at ss (the model over 65,536 clocks) the bit stream
carries no tone. The loop locks into an idle pattern, either the DAC's +1, -1 pattern at fs/2 or a
run of one symbol, and a weak input cannot break it, because the resonator's finite Q gives the
loop a finite gain at the pattern's frequencies. On this design the whole circuit at tt with a
-40 dBFS input held the fs/2 pattern over all 512 clocks, and 3 of the model's 16 noise seeds at
the same codes carried the tone (`make low-level`, row low_level_agreement met). The SNDR against
level below shows where the tone returns on the model at ss. If your receiver must see signals
below about -36 dBFS, put gain ahead of the macro. The fourth-order loop is the planned remedy.

## Trim procedure

FTRIM switches binary-weighted MIM units onto both resonator nodes, so f0 falls as the code rises.
QTRIM steers 0 to 15 fifteenths of the Q cell's negative conductance onto node B, and 1/Q falls by
about Gm/210 at each step. You choose both codes at each corner and temperature from ac
measurements of node B, as `benches/trim.py` does:

1. Find the FTRIM closest to 10.7 MHz at the supply you run at.
2. Find the QTRIM whose least 1/Q over 1.71 V and 1.89 V is closest to 1/170 while its greatest
   stays under 1/60.
3. Repeat both until neither changes.
4. Keep whichever of that FTRIM and its two neighbours has the least worst f0 error over 1.71 V,
   your supply and 1.89 V.

With the codes held, f0 still moves by up to 3.0%/V of supply (the trim bench prints
f0_drift_pct_per_v), so trim over the supply range as the search does, not at one supply.

### Temperature

With the codes held, f0 falls with temperature. The trim bench prints the drift at the trimmed
codes from f0 at its own temperature and 30 C away.

| Corner and trim temperature | Drift | Band that holds 1% |
|---|---|---|
| tt, 27 C | -0.076%/C | 7.8 C cooler, 14.3 C warmer |
| tt, -40 C | -0.068%/C | 20.3 C cooler, 6.9 C warmer |
| tt, 85 C | -0.083%/C | 4.1 C cooler, 14.3 C warmer |
| ss, -40 C | -0.074%/C | 18.7 C cooler, 4.8 C warmer |
| ss, 27 C | -0.079%/C | 7.1 C cooler, 16.9 C warmer |
| ss, 85 C | -0.086%/C | 6.8 C cooler, 12.6 C warmer |
| ff, 85 C | -0.083%/C | 10.5 C cooler, 7.1 C warmer |
| ff, -40 C | -0.069%/C | 10.0 C cooler, 13.8 C warmer |
| ff, 27 C | -0.076%/C | 15.6 C cooler, 5.1 C warmer |

The band is the temperature change that takes the worst f0 error over the supply range, as the
trim left it, to 1%, cooling and warming, with the drift measured at the corner's supply (trim
bench in the clean-clone CI run). The narrowest band is 4.1 C, at tt and 85 C, where the trim
left f0 0.66% high. About 55% of the drift comes from the poly resistors'
temperature coefficient and the rest from the input pairs' gm (doc/notes/f0-temperature-drift.md).
Retrim whenever the die temperature has moved by more than the band.

### FTRIM from the bit stream

Node B is not a pin, so in the radio you can choose FTRIM from DOUT alone
(`kaybandpass.dout_trim`):

1. Apply a test tone outside the 200 kHz channel, for example -6 dBFS at 12.2 MHz.
2. For each FTRIM code tried, record 16,384 bits of DOUT after VALID and take the mean
   noise power per bin within 100 kHz of 10.7 MHz. A record whose test tone is not within 6 dB of
   its level counts as not working.
3. Scan FTRIM in steps of 8 codes, then walk downhill from the quietest code in steps of 4, 2 and
   1, and keep the code nearest the vertex of a parabola through the quietest code and its two
   neighbours.

The model bench runs this search eight times at every corner, each record with its own noise seed
and tone phase, and judges it by the f0 error that the chosen code leaves over 1.71 to 1.89 V (row
dout_trim, within 1%). Every search chose the ac search's code at tt, ss and ff, which leaves at
worst +0.41%, -0.65% and -0.41%. The record must be long enough for the channel noise of one
record to resolve the code: on the model at ss, eight searches with 8192 clocks a code or more all
chose the right code, while at 4096 clocks one in eight chose its neighbour, which leaves +0.997%
(doc/notes/dout-trim-f0-error.md). Use at least 8192 clocks a code, and 16,384 for margin. A die
whose f0 falls midway between two codes can leave up to half a step plus the supply drift, which
these runs do not cover.

QTRIM cannot be chosen this way, because the channel noise hardly moves with Q between 60 and
170. Take QTRIM from characterisation at your corner and temperature. The
procedure has not been checked on the whole circuit on transistors, because each code needs a
record far longer than a transient can give (doc/notes/dout-trim.md).

## Power-down and wake-up

PD high blocks CLK ahead of every clock node, turns off the bias tree, the Gm cells and the DAC,
opens IBIAS, resets the comparator's latch and the sequencer, and holds DOUT low. While SHORT is
high every FTRIM bank unit is switched on, whatever the code, so the bank's bottom plates stay at
VSS while the nodes rise to their common mode. The units that the code leaves off open at clock
56, and f0 after the release is the f0 that the ac trim measured. Over the first milliseconds of
signal the node swing then pumps each off plate up by up to about 0.17 V at 85 C (less when cold),
which raises f0 by up to 0.2% at low codes. The trim bench counts that pumped level in f0 after a
release (row f0_after_release), so the figures in this datasheet hold in steady use
(doc/notes/bank-plate-pumping.md).

PD is the sequencer's only reset. Hold PD high while VDDA and VDDD come up, and release it only
when both are within their range. The sequencer's flip-flops power up in any state, and a macro
powered up with PD low can keep its resonator shorted with VALID high. This happens when the
counter starts at 56 or more with SHORT's flip-flop set, because the counter then never passes
count 55 and never releases SHORT, while VALID is already high or rises when the count reaches 64.

Clock n is the n-th rising CLK edge that the clock generator lets through after PD falls. The
generator delays its enable through four long-channel inverters, so that a rising edge arriving
with the release of PD is not cut short, and a rising edge that comes within that delay is
blocked. A rising edge that comes shortly after PD falls may therefore not be counted, and SHORT
and VALID then come one clock later (the 57th and 65th rising CLK edges). Releasing PD at a falling
CLK edge, as the table below assumes, avoids this, and clock n then comes (n - 1/2) clocks after PD
falls. VALID follows SHORT by 8 clocks in both cases. Watch VALID rather than counting clocks from
PD.

| Event | Clock | Time after PD falls |
|---|---|---|
| Gm bias within 2% of final | | 0.65 us at ss (limit 1.2 us) |
| SHORT falls, resonator released | 56 | 1.30 us |
| VALID rises | 64 | 1.48 us |

VALID leaves 8 clocks for the loop to settle from its zero state. Discard DOUT while VALID is low.

## Curves

The bit stream of the whole circuit at tt, 512 clocks after VALID with a -3 dBFS input, from the
modulator bench (`scripts/plot_spectrum.py`, `make typical`):

![Bit-stream spectrum at tt](spectrum_tt.png)

SNDR in 200 kHz against input level on the model with the slow corner's parameters (`make
level-sweep`). The SNDR peaks at 55.3 dB at -3 dBFS and the loop overloads above 0 dBFS. The
figure is not monotonic below -6 dBFS (45.6 dB at -9 dBFS against 48.2 dB at -12 dBFS), and it
stays at 45 dB or more from -15 to 0 dBFS. Levels from -48 dBFS down carry nothing in the band (the loop's idle pattern), so they have no
point.

![SNDR against level at ss](sndr_level_ss.png)

f0 against FTRIM and Q against QTRIM at tt, from ac runs of the extracted resonator with its loads
(`make curves`, details in [the curves page](curves.md)):

![f0 against FTRIM](f0_ftrim.png)

![Q against QTRIM](q_qtrim.png)

The resonator's supply current and the Gm tail gate line after PD falls at ss and tt (`make curves`):

![Bias settling after power-down](wakeup.png)

The drawn resonator core (`make layout-plot`):

![Resonator layout](resonator_layout.png)

## Open items

The rows that are not met stand in `signoff/pending`, which CI prints. For a user of the macro the
ones that matter are these:

- The two DAC symbols differ by up to 0.210% of a symbol in a 30-sample mismatch run with the node
  swing (limit 0.1%), and by 0.121% at the crossing of ss, -40 C and 1.71 V with resistors and
  capacitors low.
- Chord Gm at the 0 dBFS node peak reads 0.9884 at ff (limit 0.99), so compression near 0 dBFS
  is slightly larger than the plan allows at the fast corner.
- f0 drifts with the supply (up to 3.0%/V) and with temperature (0.068 to 0.086%/C) with the codes
  held, so the codes must be chosen at each corner and temperature.
- QTRIM cannot be chosen from DOUT, and the DOUT procedure for FTRIM is shown on the model only.
- The model is held to the transistors in the 200 kHz channel only by single 4096-clock records,
  whose spread from draw to draw is far wider than 2 dB. Averaged over tone phases the model reads
  about 3 dB below the transistors at ss, so the binding SNDR figure on the model is the
  pessimistic one.
- Every block but the resonator is still simulated from its schematic with estimated wire loads.
