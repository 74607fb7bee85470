# Resonator layout: npc about the gate contacts

The kit's nfet and pfet PCells, as `layout/resonator.py` calls them (gate contacts on top), draw
npc 0.065 um beyond their poly contacts at the ends of the row and 0.09 um above and below it.
The kit's rule licon.15 asks 0.1 um all round. The sign-off deck, sky130A_mr.drc, codes npc's
enclosure of a poly contact only inside areaid.ce (its licon.6, 0.045 um), and Magic's rules did
not flag it either, so signoff/resonator.toml passed. The kit's sky130A.lydrc with its front-end
group on printed 142 licon.15 markers in the cells' own coordinates, in every fet cell of the
resonator.

## Repair

`widen_npc` in `layout/resonator.py` replaces each fet cell's npc by the bounding box of that npc
merged with every poly contact grown by 0.1 um. The resistor PCells are left as drawn, since
`fill_resistors` already draws their npc. The same deck then prints no licon.15 marker, in deep
and in flat mode, and signoff/resonator.toml still passes DRC, LVS and the trimmed f0.
`tests/test_layout_rules.py` runs that deck in every CI run and judges licon.15.

The deck also prints licon.7 (6 markers, in the resistor cells), capm.2b (40), capm.3 (46) and
m4.5ab (900), all in the capacitor array but licon.7. These were not examined in this change and
the test does not judge them.
