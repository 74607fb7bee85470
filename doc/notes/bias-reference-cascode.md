# Bias reference: DAC current 6% low, and a cascode that did not start

The first whole-circuit run at tt read the bit-stream tone at -2.77 dBFS for a -3 dBFS input,
outside -3 +/- 0.2 dB. An operating point of the loaded resonator showed each DAC tail unit at
9.36 uA instead of 10 uA. The bias block's reference unit is a plain diode at 0.72 V, while the
DAC's cascoded units sit at 0.24 V, so channel-length modulation takes 6.4% off the DAC current
and the full scale falls by the same share.

A wide-swing reference was tried: the unit under a cascode at VBNC, with the gate taken above
the cascode, so that the reference unit sits at the DAC's drain voltage. At tt the DAC units
then carried 10.00 uA and the single-symbol response read exactly two units (0.400 V). At ss
and -40 C the wake-up bench showed the Gm tails settling near 700 uA instead of 110 uA: VBNC
sat too low there for the reference cascode, the reference unit went into triode and VBN rose.
The change was withdrawn, and the row tone_level stays on the pending list at -2.77 dBFS.

## Repair

In that attempt the Gm tails were plain units on VBN. A reference unit in triode still sets the
right current in a copy that repeats its whole stack, but not in a plain unit at another drain
voltage, so the tails took the error many times over.

The tree is now built so that no plain copy hangs on a cascoded line. IBIAS flows through the Gm
tail leg, a unit under an NMOS cascode whose gate is VCM, with VBT taken above the cascode. VCM
sets the node common mode, so the unit's drain sits 70 to 110 mV under the Gm tails' drain at
every corner, and VBT carries the mismatch of one unit only. A copy of that leg feeds the PMOS
reference, which repeats the DAC's PMOS unit and cascode with VBP taken above the cascode. PMOS
copies feed the NMOS reference, which repeats the DAC's NMOS unit and cascode with VBN taken
above the cascode, and the VBNC diode. VBN drives nothing but DAC units. VCM comes from a
resistive divider, so the tree has one operating point and needs no start-up circuit.

A 40 um tail carries about 8% more current per micron than a 4 um unit at the same gate voltage.
The tail reference unit is therefore 4.35 um wide, which puts the tails at 100 uA at tt.

## Results

The headroom bench prints these figures. The crossings were run with plain ngspice on the same
deck. Headroom is the least VDS - VDSAT over the node swing (0.23 V a side on the inputs and the
outputs) of the Gm tails, the Gm cell's cascodes, the DAC's units and cascodes and the bias
tree's own legs. Start-up is the time from PD falling, with IBIAS from a kit PMOS mirror, until
both Gm tails and a DAC unit of each type stay within 2% of their final current.

| Corner | DAC units (uA) | Gm tail (uA) | Headroom (mV) | Start-up (us) |
|---|---|---|---|---|
| tt | 9.969 to 10.000 | 100.3 | 68 | 0.21 |
| ss, 1.71 V, -40 C | 9.951 to 9.981 | 105.0 | 65 | 0.22 |
| ff, 1.89 V, 85 C | 9.970 to 10.004 | 97.1 | -6 | 0.21 |
| ss, 1.71 V, -40 C, res and cap low | 9.951 to 9.981 | 105.2 | 68 | 0.22 |
| ff, 1.71 V, 85 C, res and cap high | 9.964 to 9.993 | 97.3 | -13 | 0.20 |

No tail rises above 1.23 times its final current during start-up. The DAC units rise to 2.4 to
3.1 times their final current for about 20 ns, because VBP is pulled low while VBPC is still
falling. This happens 0.2 us after release, long before the resonator's nodes are released.

With 30 mismatch samples the resonator's f0 spread is 0.29% at tt (0.55% with the previous tail
line) and 0.44% at ss (0.66% before). The wake-up bench at ss settles in 0.585 us.

The negative headroom at the fast corners is not set by the tree. At ff the Gm cell's load diode
cascode (XM18) and its loads (XM5, XM6) share a window of about 9 mV, and at 1.71 V and 85 C the
DAC's PMOS cascode at the node peak lacks 13 mV while its unit has 114 mV to spare. The DAC's
cascode needs VBPC higher and the Gm loads need it lower, so VBPC cannot mend both. The Gm cell
and the DAC must be resized for these corners.
