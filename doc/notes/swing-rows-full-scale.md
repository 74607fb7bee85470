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

| Corner | DAC units (mV) | DAC cascodes (mV) | Limiting device |
|---|---|---|---|
| tt | 31 | 128 | DAC PMOS unit |
| ss | 18 | 183 | DAC PMOS unit |
| ff | 44 | 100 | DAC PMOS unit |
| ff, 85 C, 1.71 V, rc high | 41 | 36 | Gm cascode (XM7), 6 mV |
| ss, -40 C, 1.71 V, rc low | 18 | 180 | DAC PMOS unit |

The figures are the least VDS - VDSAT over the 0.25 V swing from a scratch copy of the headroom
deck on the schematic, with 100 uA Gm tails. At the crossing the DAC now has room, and the Gm
cells' own cascode (on VBPC) is the limit.

## Gm tail current

At 0.50 V the chord ratio reads 0.9884 at ff. The Gm tails take their current from VBT, so the
tail unit in the reference leg (XM5) and its level copies (XM6, XM10, XM25) were narrowed together.
That way the 10 uA copies keep their current, and the Gm tails, the CMFB tails and the Q cell's
tail carry more.

| Tail unit | chord_ratio at ff | chord_ratio at ss | headroom_mv at ss | Model SNDR at ss |
|---|---|---|---|---|
| 4.35 um (100 uA tails) | 0.9884 | 1.0233 | 17.8 | 54.27 dB |
| 3.95 um (111 uA tails) | 0.9916 | 1.0424 | 5.8 | 50.93 dB |
| 3.625 um (121 uA tails) | 0.9939 | 1.0696 | -9.2 | not run |

The chord and headroom figures come from the two decks on the schematic, and the SNDR from the
model bench at ss on the extracted resonator. More current helps the chord at ff, where the
degeneration resistor is low. It costs the Gm tail at ss, where the input trough sits at 0.71 V,
and it makes the cell expand at ss, where the resistor is high (4% over small-signal at 0.50 V).
With 111 uA the model's SNDR at ss fell by 3.3 dB, with the trim search landing at 0.43% instead
of 0.22%, so the change was not kept, and the tails stay at 100 uA. With 111 uA the loops bench
read 63.1 degrees at ff and native Q 18.3 to 41.4, both on the extracted resonator.

No tail current gives both rows a wide margin, and the chord row stays missed at ff. A tail
current that follows 1/R of the degeneration resistor would cut the current at ss and raise it at
ff, which is the direction that the chord, the headroom and the expansion all need. It is not
built.
