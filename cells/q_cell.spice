* Q cell
.subckt q_cell VDDA VSS INP INN OUTP OUTN QTRIM0 QTRIM1 QTRIM2 QTRIM3 VBN VBP VBPC

* cross-coupled pair, folded
XM1 XP INN S1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate on the opposite node gives the negative conductance
XM2 XN INP S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1

* degeneration, 14 times the Gm-cell resistor
XR1 S1 R1 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ Gm-cell unit, full scale Gm/14
XR2 S1 R1 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR3 R1 R2 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR4 R1 R2 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR5 R2 R3 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR6 R2 R3 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR7 R3 R4 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR8 R3 R4 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR9 R4 R5 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR10 R4 R5 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR11 R5 R6 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR12 R5 R6 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR13 R6 S2 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1
XR14 R6 S2 VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR1

* constant tails
XM3 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 7.5 uA, three quarters of a bias unit at its narrow width
XM4 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 7.5 uA, three quarters of a bias unit at its narrow width

* folding sources
XM5 XP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 15 uA, twice the pair side
XM6 XN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 15 uA, twice the pair side

* code inverters
XM7 QB0 QTRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long because QTRIM comes from VDDD, which may sit 0.18 V under VDDA; twice the minimum width keeps the switching point at 0.74 V at tt
XM8 QB0 QTRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, for a static code bit
XM9 QB1 QTRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM7
XM10 QB1 QTRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM8
XM11 QB2 QTRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM7
XM12 QB2 QTRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM8
XM13 QB3 QTRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM7
XM14 QB3 QTRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM8

* divider, OUTP side
XM20 G0P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM21 OUTP QB0 G0P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM22 VSS QTRIM0 G0P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
XM23a G1P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM23b G1P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23a
XM24 OUTP QB1 G1P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM25 VSS QTRIM1 G1P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
XM26a G2P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM26b G2P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM26a
XM26c G2P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM26a
XM26d G2P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM26a
XM27 OUTP QB2 G2P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM28 VSS QTRIM2 G2P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
XM29a G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM29b G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM29c G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM29d G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM29e G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM29f G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM29g G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM29h G3P VBPC XP VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM29a
XM30 OUTP QB3 G3P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM31 VSS QTRIM3 G3P VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS

* divider, OUTN side
XM32 G0N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM33 OUTN QB0 G0N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM34 VSS QTRIM0 G0N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
XM35a G1N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM35b G1N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35a
XM36 OUTN QB1 G1N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM37 VSS QTRIM1 G1N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
XM38a G2N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM38b G2N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38a
XM38c G2N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38a
XM38d G2N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38a
XM39 OUTN QB2 G2N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM40 VSS QTRIM2 G2N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
XM41a G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 of 15 cascode units, long so the source sits high and every unit stays saturated at 1.71 V
XM41b G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM41c G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM41d G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM41e G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM41f G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM41g G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM41h G3N VBPC XN VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM41a
XM42 OUTN QB3 G3N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt stays on at the node peak
XM43 VSS QTRIM3 G3N VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load on VSS
.ends q_cell
