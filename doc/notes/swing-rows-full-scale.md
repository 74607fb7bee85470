# Headroom and chord Gm at the 0 dBFS node peak

The headroom and gm_sweep benches judge the swing rows at node A's peak for a 0 dBFS input,
0.50 V differential (0.25 V a side), because the datasheet rates the macro up to 0 dBFS. Both
benches first ran at the -3 dBFS peak of 0.46 V, where chord Gm read 0.9905 at ff and headroom
read -20.7 mV at the crossing of ff, 85 C and 1.71 V with res and cap high.

## DAC PMOS cascodes

The DAC's PMOS cascodes shared VBPC with the Gm cells' cascodes. The Gm cells want VBPC no
higher, while the DAC's cascodes need it higher, because the DAC's PMOS units are small devices
with a large saturation voltage. At the crossing the DAC cascodes left saturation at the node
peak (-41 mV over the 0.25 V swing, schematic), with about 90 mV unused across their units.

The bias block now has a line of its own for them, VBPD, made by a fourth copy of the tail
reference (XM25) into a 5 by 2 um diode (XM26). VBPD biases the DAC's cascodes and the PMOS
cascodes of the tree's own legs (XM8, XM13, XM17), so the DAC units keep the drain voltage of the
reference they mirror. VBPC serves only the Gm and Q cells and is unchanged. VBPD has its own
power-down clamp (XM27). The diode width splits the room above the node peak at the crossing
evenly between the PMOS units and their cascodes.

| Corner | DAC units (mV) | DAC cascodes (mV) | headroom_mv | Limiting device |
|---|---|---|---|---|
| tt | 31 | 128 | 31.3 | DAC PMOS unit |
| ss | 18 | 183 | 5.8 | Gm tail |
| ff | 44 | 100 | 43.8 | DAC PMOS unit |
| ff, 85 C, 1.71 V, rc high | 41 | 36 | 9.0 | Gm cascode (XM7) |
| ss, -40 C, 1.71 V, rc low | 18 | 180 | 18.0 | DAC PMOS unit |

The unit and cascode columns are the least VDS - VDSAT over the 0.25 V swing from a scratch copy
of the headroom deck. The headroom_mv column comes from the headroom bench (schematic, no
resonator in the deck). The DAC units read 9.956 to 9.984 uA at tt.

## Gm tail current

At 0.50 V the chord ratio read 0.9884 at ff before any change. The Gm tails take their current
from VBT, so the tail unit in the reference leg (XM5) and its level copies (XM6, XM10, XM25) are
narrowed together from 4.35 to 3.95 um. The 10 uA copies keep their current, and the Gm tails,
the CMFB tails and the Q cell's tail carry 10% more (111 uA at tt).

| Tail unit | chord_ratio at ff | headroom_mv at ss |
|---|---|---|
| 4.35 um (100 uA tails) | 0.9884 | 17.8 |
| 3.95 um (111 uA tails) | 0.9916 | 5.8 |
| 3.625 um (121 uA tails) | 0.9939 | -9.2 |

These are scratch runs of the two decks on the schematic. More current helps the chord at ff,
where the degeneration resistor is low, and costs the Gm tail at ss, where the input trough sits
at 0.71 V and the tail's drain falls with it. The 3.95 um unit meets both rows, but with thin
margins, and no tail current gives both rows a wide one. A tail current that follows 1/R of the
degeneration resistor would cut the current at ss and raise it at ff, which is the direction both
rows need. It is not built.

With 111 uA tails the loops bench reads 63.1 degrees at ff (74.3 at ss, 68.0 at tt), native Q
reads 18.3 to 41.4 over the corners, bias_settling 0.654 us at ss and powerdown_current 0.360 uA
at ff, all on the extracted resonator.
