# Bias settling read through the resonator's supply

The wakeup bench once read the Gm tail currents by device name, which the extraction renumbers.
It now gives the resonator a supply of its own and watches that supply's current, the sum of every
Gm cell's bias, together with the tails' gate line VBT. At both crossings that current jumps by
2.2% to 2.6% for about a nanosecond after every rising clock edge, long after the bias has settled,
because the DAC and comparator kick the nodes and the Gm cells answer from their supply. Read
sample by sample, the 2% band then never closed at ff, 85 C, 1.71 V with res and cap high. Both
waveforms are now averaged over one clock before the band is applied, which keeps the bias and
drops the kick, and the bench reads 0.59 us to 0.62 us at the crossings and corners.
