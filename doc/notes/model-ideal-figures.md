# Model against the architecture's ideal figures

The architecture's Loop section gives the SNDR of an ideal behavioural loop at -3 dBFS in 200 kHz:
56.8 dB with infinite Q, 58.7 dB with Q = 120, 53.5 dB with Q = 120 and f0 0.85% low, and 51.2 dB
with Q = 60 and f0 0.85% low. With `kaybandpass.model.ideal()` and the model bench's tone (37 bins
above fs/4 on 65,536 clocks, 24.2 kHz off the channel centre) the model reads:

| Case | Architecture (dB) | Model (dB) |
|---|---|---|
| Infinite Q | 56.8 | 61.4 |
| Q = 120 | 58.7 | 58.8 |
| Q = 120, f0 0.85% low | 53.5 | 54.6 |
| Q = 60, f0 0.85% low | 51.2 | 52.9 |

Q = 120 agrees. The two cases with f0 off miss by 1.1 and 1.7 dB, and infinite Q by 4.6 dB.

## Cause

The lossless loop is a first-order noise shaper in disguise, and its in-band noise depends on
the tone. Over tone offsets of 5 to 129 bins the model reads 58.9 to 61.9 dB with infinite Q and
53.1 to 57.6 dB with Q = 120 and f0 0.85% low. The discrete prototype H = z^-2 / (1 + z^-2)
itself, run with the same tones and the same SNDR code, reads 58.0 to 62.3 dB, so the model
follows its prototype and the difference lies in how the architecture's figures were taken
(tone, record or window), which the architecture does not state.

## What stands

`tests/test_model.py` holds the model to the discrete prototype (mean over five tones, within
1 dB) and to the Q = 120 figure within 1 dB. The two architecture figures that miss stay in as
listed misses (pytest xfail with this note as the reason). The binding row is judged on the
model with the slow corner's own block runs, not on these ideal cases.
