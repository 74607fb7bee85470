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
