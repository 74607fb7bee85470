# Model node fit and the resonator's loss

The model takes both resonator nodes from ac runs of the loaded resonator at the trimmed codes: a
unit differential current into node A, one into node B, and the differential input, each read at
both nodes. A shared denominator s^2 + d1 s + d0 is fitted to the four node responses, and the
numerators give each node's capacitance, loss and drive from the other node.

## Failure

The first model bench at tt read Q = 812 from its own parameters, where the fit's denominator and
the trim bench both read Q = 208. The two nodes' losses came from the numerators' zeros (s + G/C),
and those zeros sit about 60 times below f0, so each is poorly set by the responses near the
resonance. The loss that the Gm cells' excess phase adds appears in the denominator and in neither
numerator, and the sum of the two node losses fell short of d1 by a factor of four.

## Fix

The fit now holds the resonance to its denominator. The node losses keep the difference that the
numerators give (node A loses about 2.4 uS, node B gains about 1.8 uS through the Q cell at tt), and
the remainder of d1 is shared equally by the two nodes (0.18 uS a node at tt). The gyrator product
is scaled to match d0 (by 0.99999 at tt). The model's f0 and Q then equal the fit's, and the bench
prints both adjustments with every run. `test_model.py` checks the fit on two unequal synthetic
nodes.
