# Trim, pd and wakeup runs outgrew CI's time

A clean-clone CI run with two long simulations beside it failed when the trim bench at ff and -40 C
reached its 30-minute limit. Its run folders added up to about 660 minutes of one core, 355 of them
in the 18 trim runs of both configurations and 84 in the pd and wakeup runs, far past the 120
minutes that CI is given on a 2-core machine.

## Trim search

Each ac run solves its own operating point before the sweep. On the loaded resonator that takes
about 1.2 s (512 iterations, with gmin stepping), against 1.4 ms for each point of the sweep, so the
cost of an evaluation is the number of ac runs in it. The search measured 26 to 31 points a corner,
each with a coarse sweep and one or more fine sweeps, and the trim bench then ran 16 more
evaluations for the Q sweep. The drawn resonator's configuration ran the whole trim bench, ringing
transients included, for a row that needs only the trimmed f0.

The search keeps its rules, but it now predicts the next code from a straight line in 1/f0, because
f0 is proportional to 1/C on the binary-weighted bank, and in 1/Q, because each QTRIM step moves 1/Q
by about 1/210. The code it returns is the bisection's on any monotonic curve. A confirming round
reuses the points already measured, and a neighbouring FTRIM code that is already worse at both
supply ends is not measured at the corner's supply. A point next to one already measured starts its
fine sweep at a predicted f0 and skips the coarse sweep, and it is swept again only when the fit
lands more than 0.5% from the sweep's centre. Each point is simulated once per bench run, so the Q
sweep and the 1/Q spans reuse the search's points. The drawn resonator's configuration runs
`benches/trim_f0.py`, which makes the same search on the same netlist and reads f0 at the chosen
codes from the search's own points.

The trim bench also prints f0's drift with temperature at the chosen codes (f0_drift_pct_per_c),
from f0 at the bench's temperature and 30 C away inside -40 to 85 C. The second temperature is set
with `option temp` in the same ngspice session, which re-evaluates the models at the next run. At
tt, FTRIM 25 and QTRIM 7, 57 C read 10.400503 MHz that way and in a session started at 57 C. The
bench read -0.0754%/C at tt, -0.0745%/C at ss and -0.0832%/C at ff.

## pd and wakeup

The pd bench holds two macros, a clock path and a third sequencer, 83 kit cells in all, on the
SPARSE solver with every vector saved. It now runs on KLU and saves only the six supply currents
that it averages. The wakeup bench runs on KLU too. A source that released SHORT on clock 56 in place of the
sequencer, with a 0.4 ns edge through 50 ohm, was tried and taken out again. Once SHORT also
switched the trim bank (doc/notes/bank-plates-release.md), that fast edge kicked the resonator's
supply current outside its 2% band at clock 56, and the clean-clone CI run read bias_settling of
1.29 us at ff. With the sequencer's own flip-flop driving SHORT and the bank gates the same
design reads 0.556 us at ff, so the bench keeps the sequencer.

## Results

One run of each bench at each corner on this machine, at most two at a time, with the resonator
extracted. Other simulations shared the machine, so a time can move by a fifth or more (two runs of
the same trim bench at tt took 6.2 and 7.1 minutes). Every figure that a bench printed before it
prints again to the digits shown in its log, and the searches chose the same codes.

| Bench | Corner | Before (min) | After (min) | Codes or figure |
|---|---|---|---|---|
| trim | tt, 27 C | 9.1 | 6.2 and 7.1 | FTRIM 25, QTRIM 7, 26 then 14 points |
| trim | ss, -40 C | 4.8 | 3.7 | FTRIM 13, QTRIM 10, 31 then 18 points |
| trim | ff, 85 C | 6.8 | 3.8 | FTRIM 43, QTRIM 3, 31 then 14 points |
| trim | ff, -40 C | 11.2 | 6.1 | FTRIM 55, QTRIM 5, 23 then 12 points |
| trim of the resonator alone | tt, 27 C | 6.2 | 0.35 | f0_error_pct -0.6473 |
| trim of the resonator alone | ss, -40 C | 4.3 | 0.42 | f0_error_pct -0.2204 |
| trim of the resonator alone | ff, 85 C | 5.9 | 0.39 | f0_error_pct 0.4565 |
| pd | tt | 7.9 | 3.4 | idd_ua 0.0075049 |
| pd | ss | 7.5 | 3.5 | idd_ua 0.11238 |
| pd | ff | 7.3 | 3.7 | idd_ua 0.33998 |
| wakeup, SHORT from a source | tt | 5.1 | 1.8 | settle_us 0.5953, then 0.5952 |
| wakeup, SHORT from a source | ss | 6.1 | 1.8 | settle_us 0.6442 |
| wakeup, SHORT from a source | ff | 5.7 | 1.3 | settle_us 0.5522 |

In a session of its own at tt the search took 41.8 s of one core before and 13.5 s after, the Q
sweep 25.3 s and 12.9 s, and the 1/Q spans 10.6 s and 1.9 s. The three ringing transients, about 95
s each at tt, now take most of a trim run. KLU does not shorten them, because device evaluation
rather than the matrix sets their time.
