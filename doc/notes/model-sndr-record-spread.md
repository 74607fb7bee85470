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
