# SNDR of a 512-clock record

The modulator bench compares the model's SNDR in +/-1 MHz with the whole circuit's over the same 512
clocks (project row sndr_agreement, within 2 dB).

## Failure

The first comparison at tt read 27.25 dB on transistors and 31.20 dB on the model, 3.9 dB apart,
while the tones agreed within 0.02 dB. The same model, with only its noise seed changed, read 26.2
to 32.3 dB over 12 seeds (mean 28.9 dB, 1.9 dB sigma). A second-order loop with a one-bit quantizer
is chaotic, so a 512-clock record is one draw from a spread of about 2 dB, and a single model record
cannot stand for the model's figure. The noise term is too small to set the figure itself (about
52 dB under the tone in +/-1 MHz); it only picks the draw.

## Fix

The model's SNDR over the 512 clocks is taken from 16 fixed seeds, as the ratio of the mean tone
power to the mean noise power, and the bench prints the seed-to-seed sigma beside it
(model_sndr_sigma_db). The tone is the mean of the 16 fitted amplitudes. At tt this gives 28.50 dB
against 27.25 dB on transistors (sndr_delta_db = -1.25 dB) and a tone delta of +0.02 dB. The whole
circuit still gives one draw, so a delta up to about 2 dB can come from the record alone.

## Where it stands

With the flip-flop's widened output inverters the row reads +2.80 dB at tt (29.83 dB on transistors,
27.03 dB on the model, 2.33 dB sigma from seed to seed), +2.12 dB at ss (28.00 against 25.88 dB,
0.74 dB sigma) and -1.69 dB at ff, so it misses at tt and ss and stays in signoff/pending. The
tones agree within 0.07 dB at every corner. Whether the 2 dB gap at ss is a mechanism the model
lacks or the circuit's own draw can only be told from more whole-circuit records, for example the
same input at other phases, and at 23 minutes a record that has not been run.

