# One long record did not settle the channel

The first `make channel` run, on the design before the bank was held on during the wake-up and
the DAC's switches were held in saturation, read 58.89 dB in the 200 kHz channel on transistors
over 4096 clocks at ss, against 47.19 dB on the noiseless model at the same codes, tone and clocks
and 51.71 dB with the model's noise term (power means over 16 seeds). In +/-1 MHz the same records
agreed within 0.11 dB (28.96 against 29.06 dB). The channel figure looked like a model fault.

It is the record. The channel holds 19 bins of a 4096-clock record, and the loop is chaotic, so
one record is one draw. `scripts/channel_spread.py` reran the noiseless model from that run's
parameters with the tone's phase moved in twelve steps of 0.3 rad, and the channel SNDR ranged
from 45.9 to 65.1 dB (mean 55.5 dB). Over the 16 noise seeds it ranged from 47.1 to 60.4 dB. The
transistors' 58.89 dB lies above 58% of the noiseless phases, inside the model's spread.

A comparison within 2 dB in the channel therefore needs many records on both sides, or records
of about 65,536 clocks, where the model's own figure settles (the tool notes give 55.7 to 56.5 dB
at tt). A whole-circuit run of that length would take about 44 hours of one core, so the check
stands open. The binding SNDR row is judged on the model over 65,536 clocks, which this spread
does not touch.
