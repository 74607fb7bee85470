# Bit-stream tone level moves with the corner

The modulator bench applies 90 mV peak differential, which is -3 dBFS for the designed full
scale of 127 mV. The first runs at every corner read the tone at -2.77 dBFS at tt, -3.11 dBFS at
ss and -2.17 dBFS at ff, against the design review's -3 +/- 0.2 dB.

Full scale is (4/pi) I_DAC / Gm_in. Gm_in is set by the degeneration resistor and the input pair,
and the gm_sweep bench reads it at 99.5, 94.6 and 107.5 uS at tt, ss and ff. I_DAC is mirrored
from the fixed reference current and does not follow the resistor corner. The two ratios (+0.67
dB at ff and -0.45 dB at ss) account for most of the spread. At tt the DAC units also run 6.4%
low (doc/notes/bias-reference-cascode.md).

A fix needs I_DAC to track 1/R of the Gm cells, or Gm_in to be set by a ratio that the corner does
not move. Neither is in this cut, and the row tone_level stays on the pending list.
