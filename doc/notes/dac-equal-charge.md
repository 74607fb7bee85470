# DAC symbols carried unequal charge

The dac bench drives the DAC from the TSPC flip-flop and holds each output at 1.05 V through
1 ohm. With the first cut's rail-to-rail switch drive, a rising transition carried 0.86% of a
symbol more delay than a falling one at tt (1.08% at ss, 0.60% at ff), and the tail node fell
from 0.88 V to 0.39 V at every rising transition. Two causes were found. The switch gates
crossed near mid-rail, where both switches are off, and the tail node discharged by a different
amount in each direction. The flip-flop's Q and QB edges are also skewed: Q rises 85 to 160 ps
after it would fall, because its output inverters drive 15 fF of wire with a minimum hvt PMOS.
The TSPC's inner node qi switches both ways within 5 ps, so the skew is in those inverters.

The switch gates now swing between VDDD and a level VL one PMOS diode below VDDD, which sits
near the tail node, so the off switch is just off and the gates cross near 1.4 V with both
switches on. Each gate has a PMOS pull-up and a PMOS pull-down to VL, and a cross-coupled NAND
pair orders their gates so that a driver always turns off before its partner turns on. Both
symbols start on a QB edge. A 5 fF MIM load on QB matches the load that Q carries, and with it
the two QB edges stay within 10 to 17 ps of each other at every corner. The rise path has one
stage more than the fall path, and a slow NMOS stack in the fall path makes up for it. The
tail node now dips by 105 to 111 mV, and the asymmetry is 0.016%, 0.035% and 0.009% at tt, ss
and ff. The delay from the flip-flop's clock edge grew from 0.53 to 0.67 ns at tt.

Mismatch is not solved. In 30 samples at tt the asymmetry has a sigma of 0.22% (0.18% with the
first cut's drive), and the worst sample reads 0.48%. Scratch runs that followed each node in
six samples put about 35 ps of the rise-to-fall skew in the flip-flop's Q and QB inverters and
about 10 ps in the NAND pair. The DAC's ports carry no clock, so the DAC cannot retime the
edges. Meeting the 0.1% aim in mismatch needs larger, faster output inverters in the
flip-flop, or Q and QB taken from matched stages, and larger devices in the NAND pair.
