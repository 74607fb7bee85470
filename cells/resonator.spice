* Gm-C resonator core
.include gm_cell.spice
.include q_cell.spice
.subckt resonator VDDA VSS PD SHORT VINP VINN AP AN BP BN SAP SAN SBP SBN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ QTRIM0 QTRIM1 QTRIM2 QTRIM3 VBT VBP VBPC VCM

* power-down inverter
XM1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long because PD comes from VDDD, which may sit 0.18 V under VDDA; twice the minimum width keeps the switching point at 0.74 V at tt
XM2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives only the Gm cells power-down gates

* transconductors; each senses its node through the node's sense port
XGIN VDDA VSS PDB VINP VINN AP AN SAP SAN GINP GINN VBT VBPC VCM gm_cell
XGAB VDDA VSS PDB AP AN BP BN SBP SBN GABP GABN VBT VBPC VCM gm_cell
XGBA VDDA VSS PDB BN BP AP AN SAP SAN GBAP GBAN VBT VBPC VCM gm_cell
XQ VDDA VSS BP BN BP BN QTRIM0 QTRIM1 QTRIM2 QTRIM3 VBT VBP VBPC q_cell

* degeneration of each Gm cell
XR1 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=64.4 $ Gm_in 4% above the gyrator cells, which puts the -3 dBFS tone at -3 dBFS at tt once loop dynamics take their share
XR2 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=64.4 $ as XR1
XR3 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=64.4 $ as XR1
XR4 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=64.4 $ as XR1
XR5 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ with the 2/gm share gives Gm = 100 uS
XR6 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR5
XR7 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR5
XR8 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR5
XR9 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ matched to XR5 to XR8
XR10 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR9
XR11 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR9
XR12 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68 $ as XR9

* fixed capacitors, built from the bank unit
XCAP AP VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=29 mf=29 $ fixed part, 29 bank units so it tracks the bank; with the drawn wiring it puts the codes used over every corner and crossing inside the bank
XCAN AN VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=29 mf=29 $ fixed part, 29 bank units so it tracks the bank; with the drawn wiring it puts the codes used over every corner and crossing inside the bank
XCBP BP VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=29 mf=29 $ fixed part, 29 bank units so it tracks the bank; with the drawn wiring it puts the codes used over every corner and crossing inside the bank
XCBN BN VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=29 mf=29 $ fixed part, 29 bank units so it tracks the bank; with the drawn wiring it puts the codes used over every corner and crossing inside the bank

* bank gates
* SHORT turns every bank unit on until clock 56. The nodes rise from VSS to their common mode in
* that time, and an off unit's bottom plate, which has no DC path, would rise with them and stay
* there for a fraction of a second. Held at VSS until the nodes have settled, it opens at the level
* that trim's ac run sees.
XM33 BANKS0 SHORT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR; long, because this device alone stands off VDDA in power-down and a short one leaks 44 nA at ff and 85 C
XM34 BANKB0 FTRIM0 BANKS0 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long because FTRIM comes from VDDD; the NOR then switches at 0.72 V at tt
XM35 BANKB0 SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum NOR input, a static gate that switches twice a wake-up
XM36 BANKB0 FTRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM37 BANK0 BANKB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its crossbar current while the NOR's weak stack raises BANKB at clock 56 stays small; it only turns the bank on at power-down
XM38 BANK0 BANKB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver, turns the bank off within a few ns, well inside the 8 clocks before VALID
XM39 BANKS1 SHORT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM33
XM40 BANKB1 FTRIM1 BANKS1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM34
XM41 BANKB1 SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM42 BANKB1 FTRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM43 BANK1 BANKB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM37
XM44 BANK1 BANKB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38
XM45 BANKS2 SHORT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM33
XM46 BANKB2 FTRIM2 BANKS2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM34
XM47 BANKB2 SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM48 BANKB2 FTRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM49 BANK2 BANKB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM37
XM50 BANK2 BANKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38
XM51 BANKS3 SHORT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM33
XM52 BANKB3 FTRIM3 BANKS3 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM34
XM53 BANKB3 SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM54 BANKB3 FTRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM55 BANK3 BANKB3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM37
XM56 BANK3 BANKB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38
XM57 BANKS4 SHORT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM33
XM58 BANKB4 FTRIM4 BANKS4 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM34
XM59 BANKB4 SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM60 BANKB4 FTRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM61 BANK4 BANKB4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM37
XM62 BANK4 BANKB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38
XM63 BANKS5 SHORT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM33
XM64 BANKB5 FTRIM5 BANKS5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM34
XM65 BANKB5 SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM66 BANKB5 FTRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM35
XM67 BANK5 BANKB5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM37
XM68 BANK5 BANKB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM38

* trim bank on AP
XCAP0 AP TAP0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=1 mf=1 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM3 TAP0 BANK0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ one switch unit, RC per unit 21 ps at ss, -40 C
XCAP1 AP TAP1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=2 mf=2 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM4 TAP1 BANK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2 switch units, RC per unit 21 ps at ss, -40 C
XCAP2 AP TAP2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=4 mf=4 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM5 TAP2 BANK2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 4 switch units, RC per unit 21 ps at ss, -40 C
XCAP3 AP TAP3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=8 mf=8 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM6 TAP3 BANK3 VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 8 switch units, RC per unit 21 ps at ss, -40 C
XCAP4 AP TAP4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=16 mf=16 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM7 TAP4 BANK4 VSS VSS sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 16 switch units, RC per unit 21 ps at ss, -40 C
XCAP5 AP TAP5 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32 mf=32 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM8 TAP5 BANK5 VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ 32 switch units, RC per unit 21 ps at ss, -40 C

* trim bank on AN
XCAN0 AN TAN0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=1 mf=1 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM9 TAN0 BANK0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ one switch unit, RC per unit 21 ps at ss, -40 C
XCAN1 AN TAN1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=2 mf=2 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM10 TAN1 BANK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2 switch units, RC per unit 21 ps at ss, -40 C
XCAN2 AN TAN2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=4 mf=4 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM11 TAN2 BANK2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 4 switch units, RC per unit 21 ps at ss, -40 C
XCAN3 AN TAN3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=8 mf=8 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM12 TAN3 BANK3 VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 8 switch units, RC per unit 21 ps at ss, -40 C
XCAN4 AN TAN4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=16 mf=16 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM13 TAN4 BANK4 VSS VSS sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 16 switch units, RC per unit 21 ps at ss, -40 C
XCAN5 AN TAN5 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32 mf=32 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM14 TAN5 BANK5 VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ 32 switch units, RC per unit 21 ps at ss, -40 C

* trim bank on BP
XCBP0 BP TBP0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=1 mf=1 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM15 TBP0 BANK0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ one switch unit, RC per unit 21 ps at ss, -40 C
XCBP1 BP TBP1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=2 mf=2 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM16 TBP1 BANK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2 switch units, RC per unit 21 ps at ss, -40 C
XCBP2 BP TBP2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=4 mf=4 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM17 TBP2 BANK2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 4 switch units, RC per unit 21 ps at ss, -40 C
XCBP3 BP TBP3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=8 mf=8 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM18 TBP3 BANK3 VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 8 switch units, RC per unit 21 ps at ss, -40 C
XCBP4 BP TBP4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=16 mf=16 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM19 TBP4 BANK4 VSS VSS sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 16 switch units, RC per unit 21 ps at ss, -40 C
XCBP5 BP TBP5 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32 mf=32 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM20 TBP5 BANK5 VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ 32 switch units, RC per unit 21 ps at ss, -40 C

* trim bank on BN
XCBN0 BN TBN0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=1 mf=1 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM21 TBN0 BANK0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ one switch unit, RC per unit 21 ps at ss, -40 C
XCBN1 BN TBN1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=2 mf=2 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM22 TBN1 BANK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2 switch units, RC per unit 21 ps at ss, -40 C
XCBN2 BN TBN2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=4 mf=4 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM23 TBN2 BANK2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 4 switch units, RC per unit 21 ps at ss, -40 C
XCBN3 BN TBN3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=8 mf=8 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM24 TBN3 BANK3 VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 8 switch units, RC per unit 21 ps at ss, -40 C
XCBN4 BN TBN4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=16 mf=16 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM25 TBN4 BANK4 VSS VSS sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 16 switch units, RC per unit 21 ps at ss, -40 C
XCBN5 BN TBN5 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32 mf=32 $ binary bank unit, one FTRIM step stays under 1.7% of f0
XM26 TBN5 BANK5 VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ 32 switch units, RC per unit 21 ps at ss, -40 C

* reset switches
XM27 AP SHORT AN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kilohm empties the node pair well within 56 clocks
XM28 BP SHORT BN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kilohm empties the node pair well within 56 clocks

* Hold the nodes at VSS in power-down. Every common-mode loop then starts with its loads fully on and pulls the node up.
XM29 AP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an undriven node at VSS in power-down
XM30 AN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an undriven node at VSS in power-down
XM31 BP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an undriven node at VSS in power-down
XM32 BN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an undriven node at VSS in power-down

.ends resonator
