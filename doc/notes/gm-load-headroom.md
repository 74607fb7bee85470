# Gm load headroom at ff

The headroom bench swept a Gm cell's inputs and outputs over the 0.23 V node peak and read the
least VDS - VDSAT of every tail and cascode. With low-threshold loads (XM5, XM6, and the diode
XM17) the diode's cascode XM18 sat 6 mV out of saturation at ff while the loads had only 15 mV.
The diode is cascoded from the same VBPC as the loads, so the two share a window about one load
threshold wide, and a low-threshold load at 85 C leaves almost none. Widening the loads lowered
their saturation voltage and their gate voltage alike, and made the cascode worse (-68 mV).

The loads are now standard-threshold devices of the same size, which opens the window by about
0.2 V. That alone let the node common mode fall to 0.94 V at ss, because the CMFB tails (w = 4)
carried 9.3 uA against 10 while the Gm tails carried their full share. The CMFB tails are now
4.35 um wide, which makes up their narrow-width loss, and VCM is 0.625 of VDDA instead of 0.64.
The headroom bench then reads 76 mV at tt, 36 mV at ss and 41 mV at ff, the node sits at 0.97 V
at ss and 1.14 V at ff, native Q rose from 16.9 to 18.1 at ss, and the loops keep 62.9 degrees at ff.
