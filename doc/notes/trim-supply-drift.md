# Trimmed Q and f0 drifted with the supply

The trim bench holds the codes that its search chose at the corner's supply and measures f0, Q
and the free ringing again at 1.71 V and 1.89 V. The first run at ss and 85 C chose FTRIM = 12
and QTRIM = 13, with Q = 195 at 1.71 V. At 1.89 V the same codes gave Q = -402, so the
resonator would oscillate, and f0 read 1.22% high.

Two causes were found. The cascode units of the Q cell's current divider (w = 0.5, l = 0.5)
worked in triode at 1.71 V, with 0.147 V across them against a saturation voltage of 0.162 V.
Their output conductance loaded node B and made the steered current depend on the supply, so
the Q cell grew about 6% stronger from 1.71 V to 1.89 V. The cascodes are now l = 2, whose
larger gate voltage keeps every unit saturated (0.31 V to 0.42 V across it). This moved the
drift of 1/Q at ss, 85 C and code 13 from -0.0076 to -0.0049, and the trimmed Q now stays above
100 at every corner, temperature and supply.

The rest of the drift is the Gm cells' own. Their native loss falls by 0.003 to 0.004 in 1/Q
and Gm rises by 0.4% to 0.5% from 1.71 V to 1.89 V at ss. Scratch simulations held VCM
fixed, made it follow the supply one to one, widened the loads and lengthened the tails. None
of them removed the drift, so only the Q cell change was kept. With the codes chosen closest
to 10.7 MHz at 1.71 V, ss at 27 C still read +1.02% at 1.89 V.

The trim search now aims at the value that centres this drift over the supply range. f0 rises
by about 3%/V with the codes held (2.2 to 3.9%/V over the corners), so a trim at supply V aims
at 10.7 MHz x (1 + 0.03 (V - 1.8 V)). At ss and 27 C the search then picks FTRIM = 16 instead
of 15, and the worst error over the range is -0.79%. The worst case over every corner and
temperature is now +0.96% at ss and 85 C, where neither neighbouring code does better, so the
margin there is small. A finer FTRIM step or a Gm with less supply dependence would widen it.

## Where the drift sits

Later scratch runs at tt (FTRIM = 32, QTRIM = 0) moved one supply at a time. Moving only the
bias block's supply moved f0 by 0.1%/V and only the DAC's and comparator's by 0.2%/V, while
moving only the resonator's own VDDA gave the whole 3.7%/V. Holding VCM fixed changed nothing,
and neither did removing the Q cell.

The Gm cell's transconductance does not cause it. The gm_sweep bench at the gyrator's common mode
reads 98.93 uS at 1.71 V and 98.75 uS at 1.89 V, and a 10.7 MHz ac run gives the same -0.17%.
The node capacitance falls instead. Node B's differential admittance, measured with the gyrator
opened at Gm_AB's input, read 1589 fF at 1.71 V and 1574 fF at 1.89 V. Removing one block at a
time put about -10 fF of that on the DAC's output (its NMOS steering side, whose on switch sits
in triode with 0.2 V across it), about -10 fF on the input of Gm_BA, and -4 fF on the output of
Gm_AB. Halving the PMOS cascodes (w = 80, l = 0.5) and removing the input pairs' drain junctions
left the drift where it was, so the drain junctions are not the cause.

The trim search no longer aims at a typed-in coefficient. It finds FTRIM at the corner's supply
and keeps whichever of that code and its two neighbours has the least worst error over 1.71 V,
the corner's supply and 1.89 V. The trim bench prints the drift that is left with the codes held
(f0_drift_pct_per_v).
