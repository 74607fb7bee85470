# Resonator layout: bank wiring that kept the switched-off units on the node

The first drawn resonator passed DRC and LVS, but its extraction showed 136 fF of wire on TAP0,
the bottom plate of the single LSB unit (about 34 fF). Every bank net ran in met2 under the full
height of its column, along a met1 line across the whole array, up a trunk in the routing
channel and along a track of the switch row. A switched-off bit is its own capacitance in series
with that wire, so the LSB kept about 80% of its capacitance when off, and the largest bit kept
about a quarter. The bank's steps would then have been far from binary.

## Repair

The bank now sits at the top of each capacitor column, lowest bits first, with bits 0 to 3 in
one column pair of each node. The switches sit in a ringed strip right above the array, and each
switch drain drops straight onto a met2 track of its own net, so the bank nets never reach the
routing channel. Units of one net that follow each other in a column share one bottom plate,
and a net's track starts at its topmost unit. The node buses moved below the array to shorten
the tracks further, and the tracks of a column are spread over the plate width.

After the change the wire on a bank net, beside the kit's perimeter term to its own node, is
4.3 fF on TAP0 and 84 fF on TAP5, 12% and 7% of the bit. The fixed units and the bank are no
longer in one common centroid, but the columns keep A and B in common centroid, and the trim
search absorbs a static ratio between the bank and the fixed part.
