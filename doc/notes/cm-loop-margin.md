# Common-mode loop margin on the real resonator

The first loops bench rebuilt the two nodes from the cells, left the trim bank's off units out
and put 30 fF in place of the DAC and comparator. It read 45.0 degrees at ff. Once the resonator
brought its sense inputs out as ports (SAP, SAN, SBP, SBN) and the bench opened the loops on the
resonator netlist itself, node A at FTRIM = 0 read 44.7 degrees at tt.

Node A is the weaker node because two cells (Gm_in and Gm_BA) close a loop on it, so its
crossover is about twice node B's. The second pole is the CMFB gate line, where a 20 uA diode
drives the gates of both 80 um loads, about 1 pF, and sits near 40 MHz.

Lengthening the sense degeneration alone (XR5, XR6 from 28 to 112 um) bought 63 degrees at ff,
but the loop's lower DC gain let the node common mode fall from 1.02 V to 0.90 V at ss, which
costs the input pairs' tails their headroom. The loads were therefore halved in length at the
same W/L (XM5, XM6 w = 40, l = 0.5 and the diode XM17 w = 8, l = 0.5), which cuts the CMFB line's
capacitance about four times, and the sense resistors went to 40 um. The loops bench now reads
62.8 degrees at ff, 68.5 at tt and 73.6 at ss (node A, FTRIM = 0, the worst of both nodes and
both ends of the bank), and the node common mode stays at 1.00 V at ss.

The loads later moved to standard threshold and VCM to 0.625 of VDDA (doc/notes/gm-load-headroom.md).
On the extracted resonator the loops bench then read 61.9 degrees at ff, 66.8 at tt and 73.2 at ss,
and the node common mode sits at 0.97 V at ss.
