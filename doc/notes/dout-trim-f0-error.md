# Judging the bit-stream trim by its f0 error

The bit-stream trim (kaybandpass/dout_trim.py) is judged by the f0 error that its chosen FTRIM
leaves, not by its distance from the ac search's code. One FTRIM step is 1.4% to 1.7% of f0 at
low codes, so a code one step off can leave more than 1% while still counting as a match.

The model bench runs the search eight times at each corner. The searches share the coarse scan,
whose codes lie 8 steps apart, and every later record has its own noise seed and tone phase,
drawn from a generator seeded by the search and the code, so the run repeats. The f0 of every
code chosen is then read from the trim search's own ac runs on the loaded resonator at 1.71 V,
the corner's supply and 1.89 V. Row dout_trim holds the worst of these errors within +/-1%.

## The parabola over five codes

The first version fitted a parabola in dB to five codes about the lowest one. At ss it chose
FTRIM 12 in four of eight searches, although code 13 was the quietest in all eight (about -49 dB a
bin against -43 to -47 dB at code 12). The channel noise rises much faster on the low-f0 side (code
15, where the model's f0 is 2.9% low, reads about -28 dB against -42 dB at code 11, 2.3% high), so
the five-point fit drew the vertex to 12.4 or 12.5. Code 12 leaves +1.00% at 1.71 V, which put the row
at 0.9967% at ss.

The fit now spans three codes. Its vertex then always lies within half a step of the lowest code,
so the search keeps the quietest code it has measured. After the change every search chose the ac
search's code at every corner.

## Results

| Corner | ac search's FTRIM | Codes chosen (8 searches) | Worst f0 error | Margin to 1% | Bench run time |
|---|---|---|---|---|---|
| tt | 24 | 24 in all | +0.411% at 1.89 V | 0.59 points | 4 min 50 s |
| ss | 13 | 13 in all | -0.648% at 1.89 V | 0.35 points | 4 min 52 s |
| ff | 43 | 43 in all | -0.413% at 1.71 V | 0.59 points | 4 min 35 s |

The figures come from `signoff sim` of the model bench with the extracted resonator and the other
cells from their schematics. The run times are wall times of one core each, with two benches on
the machine at once. Before the change the bench took about 2 minutes at ss (one search and no
swing deck). The worst error at each corner is the ac search's own worst error for that code,
because the bit-stream search chose the same code.

## Record length

`scripts/dout_trim_records.py` reruns the eight searches at several record lengths on the model
of a model bench run, and reads the f0 of each code chosen from new ac runs. You run it on the
folder of a model bench run, for example
`python3 scripts/dout_trim_records.py build/signoff/model_ss/spec/model/ss`. At ss it gave:

| Clocks a code | Codes chosen | Worst f0 error | Run time |
|---|---|---|---|
| 4096 | 12 once, 13 seven times | +0.997% | 21 s |
| 8192 | 13 in all | -0.648% | 30 s |
| 16,384 | 13 in all | -0.648% | 48 s |
| 32,768 | 13 in all | -0.648% | 101 s |

A code therefore needs at least 8192 clocks for the search to hold 1% at ss, and the bench uses
16,384. At 4096 clocks one search in eight chose code 12, which leaves +0.997% at 1.71 V. On the
parameters of an earlier run at ss, which differ only in the compression curve, all eight 4096-clock
searches chose code 13, so the shortest length sits close to that edge. The 4096-clock records are
also the shortest that the noise measure accepts, because shorter segments than 2048 clocks leave
fewer than the 8 bins it needs in the channel.

Note that at ss the trimmed code sits 0.38% below fs/4 at 1.71 V while its neighbours sit 1.0%
above and 1.7% below, so the quietest code stands out by 2 to 6 dB in most records. A die whose
f0 falls midway between two codes gives two codes of nearly equal noise, and either leaves up to
half a step plus the supply drift (about 0.75% + 0.25% at low codes). That case is not covered by
these runs.
