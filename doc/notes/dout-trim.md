# Trimming f0 from the bit stream

Node B is not a pin, so a trim in the radio must work from DOUT. The first idea was to find the
noise notch of the bit stream, which linear theory puts at the resonator's f0, and to fit its
centre. On the ideal loop model it does not work. With a -6 dBFS test tone 1.5 MHz above fs/4 and
300 nV/sqrt(Hz) of input noise, the quietest stretch of the spectrum stays at fs/4 (within 0.24%)
while f0 moves by up to 1% either way, and it follows f0 only once f0 is 2% off (`make dout-study`). The
one-bit loop locks its quietest point to the clock rather than to the resonator.

The noise in the 200 kHz channel does follow f0. It is least where f0 sits at fs/4 and rises on
either side, by about 1 dB at 0.5%, 4 dB at 1% and 10 dB at 2% (`make dout-study`, 65,536 clocks,
two noise seeds). The trim procedure in the package (kaybandpass/dout_trim.py) uses it:

1. Apply a test tone outside the channel (the model bench uses -6 dBFS at 12.2 MHz) and record
   DOUT at a start code.
2. Measure the channel noise of each record as the mean power per bin within 100 kHz of fs/4,
   from half-overlapping Blackman-Harris segments of 8192 clocks.
3. Scan FTRIM in steps of 8 codes, because far from fs/4 the loop does not work at all, then walk
   downhill from the best code in steps of 4, 2 and 1.
4. Fit a parabola in dB to the lowest code and its two neighbours and keep the code nearest its
   vertex (five codes drew the vertex off the quietest code, doc/notes/dout-trim-f0-error.md).

A record in which the test tone does not come out within 6 dB of its level is a loop that does not
work, and counts as worse than any other. The model bench runs this search on the model at every
corner, with each node's capacitance and loss taken linear in the code between node fits at the
trimmed code and four codes away, and row dout_trim holds the f0 error that its chosen code leaves,
worst over eight searches and over 1.71 to 1.89 V, within 1% (doc/notes/dout-trim-f0-error.md). On the design before the DAC and bank changes, the first version of the search (without
the coarse scan) chose FTRIM 24 at tt, where the ac search chose 25 (-47.54 dB a bin at code 24
with f0 +0.58%, -47.47 dB at 25 with f0 -0.54%), and 43 at ff, as the ac search did. At ss it
stalled, because mid codes put f0 20% low, where no record carries the test tone, which is why
the search now scans first. With the scan it chose 13 at ss from 15 records, as the ac search did.

## What it does not do

QTRIM cannot be chosen from the bit stream this way. On the ideal loop model the channel noise
reads -43.0, -42.7 and -42.5 dB a bin at 1/Q of 1/60, 1/100 and 1/170, which cannot be told apart,
and rises only above Q = 400 (`make dout-study`). QTRIM therefore still comes from the ac search
on node B, that is, at characterisation.

The check of the procedure on the whole circuit is not run. Each code needs at least 16,384 clocks
of bit stream, and a whole-circuit run of 576 clocks takes 24 minutes of one core, so a search of
ten codes would take over 100 hours.
