# Trim bench ran on the schematic resonator

Once the resonator was drawn, the resonator, loops and symbol decks simulated its extraction, but
the trim and modulator command benches still did not: a command bench receives in its netlist
only the cells named in its own `cell` list, and that list held gm_cell and q_cell but not the
resonator. The benches then fell back on `cells/resonator.spice`. The mistake showed as an ff,
-40 C trim that ran out of bank (+1.9%), which a resonator with the extracted node capacitance
could not do. Both benches now list the resonator, and their netlists hold its extraction.
