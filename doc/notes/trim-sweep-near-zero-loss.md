# Trim sweep lost the peak near zero loss

The first trim search stopped at tt with "no f0 measured at FTRIM=32 QTRIM=10". At that code the
Q cell cancels almost all of the native loss, and the resonance had |Q| of about 3200. The fine ac
sweep spanned +/- 3% of f0 in 241 points, so only two or four points lay above 0.3 of the peak and
the band-pass fit refused the data.

The fine sweep now narrows itself. When the fit finds too few points near the peak, the span is
cut by eight, and when a fit succeeds with |Q| times the span above 20, the sweep is repeated
over +/- 10/|Q|. Five sweeps at most are made. The same code then reads Q = -3192 with 239
points in the fit.
