# Resonator floorplan and the Q lost in extraction

The first drawn resonator stacked every device row in one column and ran every net that joined two rows
through a met3 channel at the right. Each Gm cell's source nodes (GINP, GINN, GABP, GABN, GBAP, GBAN) then
carried 124 to 151 fF, the CMFB line of XGAB 126 fF and the Q cell's folding nodes about 140 fF. A
capacitance on a source node shunts the degeneration resistor, so each Gm leads in phase and the
resonator loses Q. The extraction gave Q = 10.1 and f0 = 8.96 MHz at tt (FTRIM = 32, QTRIM = 0, no mismatch)
where the schematic gives Q = 22.8 and f0 = 10.645 MHz. On the schematic, 60 fF added to each source node
takes Q from 22.8 to 14.0 and leaves f0 alone, and 500 fF added to each resonator node takes f0 to 9.10 MHz.

## Rows and risers

The Gm cells now sit in five rows around their own degeneration resistors. The input pairs and the tails
of the P side lie below the resistor row, mirrored so that their source tracks face it, and those of the
N side lie above it. The gyrator pair stays in common centroid in every row (AABB BBAA for the input pairs,
ABBA elsewhere), and XGIN follows it in the same rows. The PMOS loads, the CMFB sense row and its resistors follow, and the Q cell's
rows lie below the Gm cells. A net that joins rows and is no port now gets a short met3 riser inside the
rows, and only ports go to the channel.

| Net | First cut (fF) | Now (fF) |
|---|---|---|
| GINP, GINN | 132, 124 | 44, 44 |
| GABP, GABN | 143, 151 | 55, 54 |
| GBAP, GBAN | 144, 151 | 47, 46 |
| CMFB lines | 126 | 55, 49, 39 |
| xq_xp, xq_xn | 142, 137 | 35, 36 |
| AP, AN, BP, BN | 548, 560, 535, 524 | 516, 520, 505, 502 |

About 33 fF of each source node's 55 fF lay in its own input-pair row, in the 36 um source strips of
its four fingers (10 fF to the substrate, 8 fF to the gate and 8 fF to the drain). With the rows alone
the extraction at mid codes gave these results.

| Corner | Schematic f0 (MHz) | Schematic Q | Extracted f0 (MHz) | Extracted Q |
|---|---|---|---|---|
| tt | 10.645 | 22.8 | 9.125 | 18.5 |
| ss | 8.982 | 16.9 | 7.822 | 14.8 |
| ff | 13.045 | 40.9 | 10.981 | 26.3 |

Note that f0 was 14% low at tt and Q under 16 at ss, and the node capacitance was the remaining fault.

## MIM units

Magic adds 1.48 fF from the top plate to the bottom plate and 0.49 fF from the top plate to the substrate
around every MIM unit, measured on one unit drawn as in the array (met3 0.14 um round the capm with its
via tab, met4 0.195 um inside the capm). Both scale with the met4 perimeter: a met4 0.3 um outside the capm
gives 1.62 fF, one 1.2 um inside gives 0.69 fF. Inside the capm outline the capm plate lies between met4
and met3, so that fringe has no physical path. The kit model is area only, with a 0.15 um edge growth
(dw) that already adds 2.4 fF to each 3.95 um unit. The array therefore carries about 193 fF of such
capacitance on each node (98 units) and 1.48 fF per unit on each bank net. With these terms removed from
the extracted netlist, f0 at tt moves from 9.125 to 9.534 MHz and Q from 18.5 to 18.2.

## Shared diffusion and the channel beside the array

The input pairs are now drawn as two-finger units with the source diffusion in the middle, so each
source node has two source strips in its pair row where it had four, and each strip serves two gates.
Both units of a device follow the gyrator's common centroid (ABBA at unit level), and XGIN has two
units beside them. The cascode loads (XM7, XM8) are drawn the same way with the drain (the resonator
node) in the middle. The tails keep two single fingers each: units of four 10 um fingers take the
source nodes down by a further 6 fF and raise Q at tt to 34, but they add 14 transistors to the
extraction, which must stay at 199 (design review C8).

The capacitor array now sits right of the routing channel with its node buses just below the lowest
node exit of the rows, so the node trunks no longer run past the array. The node trunks lie next to
the array, the other trunks between them and the rows, and the buses, the bank-switch gate tracks and
VSS leave the array at its left.

| Net | Before (fF) | Now (fF) |
|---|---|---|
| GINP, GINN | 44, 44 | 35, 35 |
| GABP, GABN | 55, 54 | 40, 39 |
| GBAP, GBAN | 47, 46 | 37, 37 |
| XGAB CMFB line | 55 | 53 |
| xq_xp, xq_xn | 35, 36 | 35, 36 |
| AP, AN, BP, BN | 516, 520, 505, 502 | 477, 473, 482, 464 |
| AP to BP, AN to BN | 37, 39 | 40, 38 |
| AP to BN, AN to BP | 27, 39 | 29, 36 |
| TAP0, TAP5 | 6.5, 150 | 6.5, 150 |

The extraction holds 199 transistors. Its results at mid codes (FTRIM = 32, QTRIM = 0, no mismatch)
are given below, beside the schematic with its estimated wire loads.

| Corner | Schematic f0 (MHz) | Schematic Q | Extracted f0 (MHz) | Extracted Q |
|---|---|---|---|---|
| tt | 10.652 | 25.5 | 9.368 | 28.2 |
| ss | 9.022 | 18.0 | 8.033 | 20.4 |
| ff | 13.051 | 51.1 | 11.297 | 50.9 |

Q now exceeds the schematic's at tt and ss, because the shared strips also halve the source junction
area that the schematic's as and ps carry. The source nodes are still about twice their 20 fF goal,
and each node still carries about 280 fF of wire beyond the MIM term, so f0 is 12% low at tt. Most of
that wire is in the device rows and their exits, not in the trunks: moving the trunks off the array
took only about 10 fF from each node. The node coupling between A and B is unchanged at 29 to 40 fF.
