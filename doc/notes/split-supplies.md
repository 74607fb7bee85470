# Split supplies in the bias tree and the DAC

VDDA and VDDD are separate pins, and either may sit 0.18 V above the other. A PMOS on VDDA whose
gate is driven from a VDDD-level net keeps 0.18 V of gate drive when VDDD is the lower supply. At
ff and 85 C a w = 1, l = 0.15 device conducts hundreds of nA that way, while an l = 0.5 device
conducts a few pA. In the bias tree the power-down inverter XM1 and the VCM divider switch XM19
were such stages, and in the DAC the VH string switch XH1. An operating point of the two blocks
alone at ff, 85 C, VDDA 1.89 V and VDDD 1.71 V read 0.99 uA in the bias block and 0.148 uA in the
DAC in power-down.

XM1 is now l = 0.5 at w = 1, because it only drives the clamp gates. XM19 (w = 6) and XH1 (w = 3)
are l = 0.5 and were widened so that their drop in operation stays that of the short devices.
VCM and VH at ff move by 0.16 mV. The same operating point then reads 0.4 nA in the bias block
and 0.3 nA in the DAC.

The DAC's low gate level VL was one PMOS diode under VDDD, while VH is set by a string from VDDA.
With VDDA at 1.71 V and VDDD at 1.89 V the off switch's gate then sat 0.52 V above the tail node,
and it carried 0.41% of its tail. The diode XL1 now hangs from VDDA, so VH, VL and the tail node
all follow VDDA, and the off switch sees the same gate drive as at equal supplies.

The clock generator, comparator and flip-flop run on VDDD alone with VDDD-level inputs. The
comparator takes the resonator nodes on NMOS gates only, which a split does not change. No other
stage there is driven from the other supply.

## Power-down current

The pd bench holds FTRIM = 32 and QTRIM = 15, because the Q cell's code inputs leak most with every
bit high. The figures below come from `signoff sim signoff/kaybandpass.toml pd --corner ff --at
vdd=... --at vddd=...` (85 C, res and cap low), with the resonator extracted and every other block
a schematic. The run log shows both parameters in the header. Both designs were run on the bench
with QTRIM = 15 (with the earlier QTRIM = 8 the original design read 2.052 uA in total with VDDD
low). Currents are in uA.

| VDDA / VDDD | Design | powerdown_current | pd_analog (VDDA) | VDDD | pd_clock_path | pd_sequencer |
|---|---|---|---|---|---|---|
| 1.89 / 1.71 V | before | 3.282 | 3.189 | 0.094 | 0.0050 | 0.0024 |
| 1.89 / 1.71 V | after | 2.145 | 2.051 | 0.094 | 0.0050 | 0.0024 |
| 1.71 / 1.89 V | before | 0.158 | 0.028 | 0.130 | 0.0046 | 0.0031 |
| 1.71 / 1.89 V | after | 0.147 | 0.017 | 0.130 | 0.0046 | 0.0031 |

The limits are 2 uA for powerdown_current, 0.5 uA for pd_analog, 0.3 uA for pd_clock_path and
0.25 uA for pd_sequencer. The crossings ff_hot_vddd_low and ff_hot_vdda_low (passives nominal)
read 2.145 and 0.147 uA, the same as the runs above.

The 2.05 uA left on VDDA with VDDD at 1.71 V belongs to the resonator and the Q cell, whose
power-down inverter XM1, bank NOR inputs on FTRIM and code inverters XM7 to XM13 are still
l = 0.15 devices. A scratch copy with those devices at l = 0.5, simulated from schematics, read
0.0017 uA on VDDA and 0.095 uA in total with VDDD low, and 0.0011 uA and 0.131 uA with VDDA low.
Without that edit the schematics read 2.052 uA on VDDA, against 2.051 uA with the resonator
extracted.

Those devices are now l = 0.5 in the drawn resonator and the Q cell
(doc/notes/resonator-split-supply-inputs.md). With the resonator redrawn and extracted, the same
bench reads:

| VDDA / VDDD | powerdown_current | pd_analog (VDDA) | VDDD | pd_clock_path | pd_sequencer |
|---|---|---|---|---|---|
| 1.89 / 1.71 V | 0.0952 | 0.0015 | 0.0937 | 0.0050 | 0.0024 |
| 1.71 / 1.89 V | 0.1309 | 0.0009 | 0.1299 | 0.0046 | 0.0031 |

Both splits now keep the power-down current under a tenth of its 2 uA limit, and the VDDA line
under 0.002 uA against 0.5 uA.

## DAC edge balance

At equal supplies VL does not move, and with VL from VDDA the dac bench read 0.0715%, 0.0692% and
0.0924% of a symbol at tt, ss and ff, against 0.0714%, 0.0710% and 0.0925% before. The split cases
then read 0.1025% (VDDD low) and 0.1091% (VDDA low), against 0.0909% and 0.1531% before, and the
limit is 0.1%. The latch was re-balanced. XU1 went from 2.8 to 3.7 um, which moves tt and ss about
twice as far as ff and so brings the corners together, and the slow stack XU3 and XU4 went from
1.3 to 1.57 um, which shifts every corner by about the same amount.

The figures are dac_symbol_asymmetry from the dac bench on the schematic (`--samples 0`). The off
switch's leakage is its mid-symbol current as a share of its tail, worst clock, which the bench
now prints as off_leakage_pct.

| Corner | Original | VL from VDDA | Re-balanced | Margin | Off switch leakage, original | Off switch leakage, re-balanced |
|---|---|---|---|---|---|---|
| tt | 0.0714% | 0.0715% | 0.0699% | 0.030% | 0.0001% | 0.0001% |
| ss | 0.0710% | 0.0692% | 0.0738% | 0.026% | 0.0004% | 0.0004% |
| ff | 0.0925% | 0.0924% | 0.0573% | 0.043% | 0.037% | 0.037% |
| ff, VDDA 1.89 V, VDDD 1.71 V | 0.0909% | 0.1025% | 0.0633% | 0.037% | 0.0007% | 0.037% |
| ff, VDDA 1.71 V, VDDD 1.89 V | 0.1531% | 0.1091% | 0.0725% | 0.028% | 0.413% | 0.0086% |
| ff_hot_vddd_low | not run | not run | 0.0537% | 0.046% | not run | 0.039% |
| ff_hot_vdda_low | not run | not run | 0.0553% | 0.045% | not run | 0.0090% |
| ff_hot_rc_high | 0.0854% | 0.0858% | 0.0633% | 0.037% | 0.0093% | 0.0095% |
| ss_cold_rc_low | 0.1058% | 0.1041% | 0.1214% | misses by 0.021% | 0.0004% | 0.0003% |

The off switch's leakage now depends on the process corner alone, as at equal supplies.

The 30-sample mismatch run at tt on the re-balanced latch read 0.068% to 0.210% of a symbol, with
23 samples over 0.1%, so dac_symbol_asymmetry_mismatch stays open as before.

The crossing ss_cold_rc_low still misses, and the re-balance moved it from 0.106% to 0.121%. The
QB balance capacitor XC1 is a MIM, which follows the capacitor corner, while the load on Q is
gate capacitance. A scratch variant with a dummy inverter the size of the flip-flop's XI3 in place
of XC1 read ss and ss_cold_rc_low within 0.001% of each other at 0 V, but put ss 0.09% above tt,
and the one latch change tried with it (a standard-threshold XU1) made that worse. The MIM therefore stays, and the QB edge's sensitivity
to its load is the lever that remains.

## Steering switches in the headroom bench

The headroom bench now includes the DAC's steering switches XMA5, XMA6, XMB5 and XMB6. It sweeps
the node swing once with DOUT = 0 and once with DOUT = 1, so each switch is judged while it
conducts, with its gate at VH and its drain at the node trough. The figures come from the headroom
bench on the schematic.

| Corner | headroom | Least device | Steering switches |
|---|---|---|---|
| tt | 31.1 mV | DAC current source | 218.7 mV |
| ss | 17.8 mV | DAC current source | 206.2 mV |
| ff | 43.6 mV | DAC current source | 212.8 mV |
| ss_cold_rc_low | 17.8 mV | DAC current source | 212.4 mV |
| ff_hot_rc_high | 6.2 mV | Gm cascode | 193.0 mV |

Note that ngspice keeps only the listed vectors once a control block names any with `save`, so
the first version of the bench failed on the gate nets. Every net that a measure reads must be
saved with the device probes.

## Run time

One dac run took 36 to 50 s of CPU here (its transient 35 to 40 s), before and after the change,
one pd run 1 min 55 s to 2 min 48 s and one headroom run 20 to 26 s, on a machine shared with
other simulations.
