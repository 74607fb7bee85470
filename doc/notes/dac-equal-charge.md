# DAC symbols carried unequal charge

The dac bench drives the DAC from the TSPC flip-flop and loads each output through 1 ohm. The
sizings below up to the mismatch attempts were judged with every output held at 1.05 V. With the first cut's rail-to-rail switch drive, a rising transition carried 0.86% of a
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
symbols start on a QB edge. A 2.4 by 2.4 um MIM load on QB matches the load that Q carries, so
the two QB edges stay close at every corner. The rise path has one stage more than the fall
path, and a slow NMOS stack in the fall path (XU3 and XU4, 1 um) makes up for it. The tail node
dips by 81 to 93 mV, and the asymmetry is 0.031%, 0.024% and 0.043% at tt, ss and ff. The delay
from the flip-flop's clock edge to the DAC's switching is 0.37 ns at tt (0.48 ns at ss, 0.31 ns
at ff).

## Switches over the node swing

With the switch gates at VDDD the on switch sat in triode, so the tail node followed the node it
steered into. Every transition then moved the tail node by the difference of the two nodes, and
the charge that each transition left behind grew with the node voltage: with AP at 1.25 V and AN at
0.85 V output A's two transitions together left -0.50% of a symbol, against -0.054% at equal loads.
Switched by a bit stream, a charge in proportion to the node voltage mixes the input to its image
about f0. The bench held every output at 1.05 V and could not see it.

The gates now rise to VH instead of VDDD. VH is the gate-source voltage of a replica switch (XH3,
half a switch at half its current) above a share of VDDA set by a resistor string (XH2, XH4), so
the tail node sits near 0.55 of VDDA less a switch's gate drop: 0.41 V at ss, 0.48 V at tt and
0.54 V at ff. The share tracks the node's common mode, which follows VCM, and the replica takes
the switch's threshold out over the corners. At the node trough of a 0 dBFS input the on switch
keeps more than 0.2 V of VDS - VDSAT, and the tail cascodes more than 0.1 V. The string draws about
10 uA and opens in power-down. VL is unchanged, 0.3 to 0.45 V above the tail node.

A switch of 2 by 0.15 um, even in saturation, moved the tail node by 29 mV over the swing through
its drain-induced barrier lowering, which left 0.28% of a symbol per volt of node voltage. At 3 by
0.25 um the tail node moves by 7 to 8 mV, and the slope is 0.09 to 0.13% per volt.

The dac bench now drives each output pair through 1 ohm from sources at VCM plus and minus half a
differential level of -0.5, 0 and +0.5 V, steps the level in a settling clock, and plays every
three-symbol pattern at each level. symbol_asymmetry_pct is the worst output at the worst level.
The bench prints the charge of each transition against the node voltage, and charge_table()
returns it for the loop model.

## Mismatch

The first cut's minimum output inverters in the flip-flop put about 35 ps sigma of rise-to-fall
skew on the QB edges, and the NAND pair about 10 ps. In 30 samples at tt the asymmetry had a
sigma of 0.22%, and the worst sample read 0.48%. The output inverters are now three and four
times minimum with standard-Vt PMOS (XI2 1.5 and 3 um, XI3 2 and 4 um), and the qi stage (XM7 to
XM9) is doubled to drive them at the old speed. The skew between the two transitions' switching
instants then has a sigma of 2.6 ps.

In 30 samples at tt the asymmetry now reads 0.133% at worst (sample 9) and exceeds 0.1% in 7
samples. The signed figure has a sigma of 0.063% on output A and 0.057% on output B. The row
dac_symbol_asymmetry_mismatch is therefore still missed. Two parts remain, of about equal size:

| Part | Sigma | Cause |
|---|---|---|
| Per output | 0.048% | Vt mismatch of the switch pair (XMA5 and XMA6, XMB5 and XMB6) |
| Shared by A and B | 0.036% | Edges from the flip-flop through the NAND pair and gate drivers |

The tail node rests at a different level in the two symbols, by the Vt difference of its two
switches (15.7 mV sigma in 30 samples). It steps by that amount at every transition, and the charge
comes from the output whose switch turns on in both directions, so the two transitions add rather
than cancel. Each sample's asymmetry follows this step by 0.0031% per mV, which matches about 7 fF
on the tail node. Larger switches are expected to help little, because the on switch's gate-source
capacitance grows with the area that lowers its Vt mismatch. Once the per-output step is taken out,
the rest correlates between A and B at 0.99, so it lies in the flip-flop and the DAC's drivers.

### Attempts

Wider output inverters alone (the sizes above, with the MIM on QB enlarged from 1.58 to 2.4 um
to keep Q and QB equally loaded) moved the nominal balance to +0.21% at tt, because the rise
path gained more from the faster Q and QB edges than the fall path, which keeps its slow stack.
Four samples read 0.12% to 0.33%, within 0.12% of the nominal figure.

Widening XU3 and XU4 from 0.63 to 1 um restored the balance to -0.031% at tt, +0.024% at ss and
+0.043% at ff. This is the design described above, and it gives the 30-sample figures above.

Doubling the gate drivers (XG1 to XG4, 2 um) cut the tail dip from 82 to 57 mV at tt, but four
samples read 0.03% to 0.15%, no better than before, and the corners moved to +0.10% at ss and
+0.12% at ff. The drivers were returned to 1 um.

A larger slow stack at the same strength (XU3 and XU4 2.2 um by 0.3 um) with the qi pull-down
doubled again (XM8 and XM9 2 um) left the shared part unchanged in four samples, within about 0.06%
of its nominal figure, and moved the nominal balance to +0.34% at tt, so it was not kept.

The fifth sizing is the one described under the node swing: gates at VH from the replica string,
switches of 3 by 0.25 um, and the slow stack (XU3 and XU4) widened from 1 to 1.3 um, because the
lower gate level moved the balance at the middle level to +0.115% at tt. It is judged with the
swing, at the worst of -0.5, 0 and +0.5 V differential.

| Run | At -0.5 V | At 0 V | At +0.5 V | symbol_asymmetry_pct |
|---|---|---|---|---|
| tt | +0.018% | -0.026% | -0.071% | 0.071% |
| ss | +0.059% | -0.004% | -0.071% | 0.071% |
| ff | +0.093% | +0.044% | -0.006% | 0.092% |
| ss, -40 C, 1.71 V, rc low | +0.106% | +0.046% | -0.022% | 0.106% (crossing, missed) |
| ff, 85 C, 1.71 V, rc high | +0.085% | +0.034% | -0.020% | 0.085% (crossing) |
| 30 samples at tt | | | | 0.063% to 0.213%, 24 over 0.1% |

The figures are output A's. Output B reads the same at the corners. In the 30 samples the balance
at the middle level has a sigma of 0.062% on output A and 0.058% on output B, as in the fourth
sizing, and the slope over the swing stays at -0.090% per volt with a sigma of 0.003% per volt.
The swing adds about 0.045% to every sample, so the mismatch row is missed by more than before.
Each run of the bench took 70 to 95 s of one core (its transient alone), against 57 s for the earlier bench at one level.

Meeting 0.1% in every sample needs both mismatch parts cut, and the slope over the swing with them.
The per-output part needs less capacitance on the tail node for the same switch matching, or a
tail node that does not move between the symbols. The shared part has not yet been traced to single
devices, and a run that follows each node of the edge path in a few samples, as was done for the
first cut, should come first. The balance at the middle level also moves with the capacitor corner
(+0.046% at ss with rc low against -0.004% with rc high). One candidate is the MIM load on QB,
whose capacitance follows that corner while the gate load on Q does not. It has not been checked.
