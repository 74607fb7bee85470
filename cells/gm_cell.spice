* Gm cell
.subckt gm_cell VDDA VSS PDB INP INN OUTP OUTN CMP CMN SP SN VBN VBPC VCM

* input pair
XM1 OUTN INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=1.2 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ lvt and wide so the source clears the tail at the node trough, length sets a small phase lag that holds native Q
XM2 OUTP INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=1.2 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ matched to XM1

* split tails
XM3 SP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA, ten bias units
XM4 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA, ten bias units

* cascoded loads
XM5 DP CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA at five times its diode; standard threshold leaves the diode's cascode room at ff, short so the CMFB pole sits far above the loop's crossover
XM6 DN CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XM5
XM7 OUTP VBPC DP VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ long cascode at the unit W/L, for output resistance
XM8 OUTN VBPC DN VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ long cascode at the unit W/L, for output resistance

* common-mode sense, one degenerated pair a side
XM9 VDDA CMP C1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ senses through the gate only
XM10 CMFB VCM C2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side feeds the load diode
XR5 C1 C2 VSS sky130_fd_pr__res_high_po_0p35 l=40 $ sets the common-mode loop crossover for 55 degrees with margin at ff, yet holds the node within 0.1 V of its target at ss
XM11 C1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.26 as=1.26 pd=9.28 ps=9.28 $ one tenth of a tail; 4.35 um makes up the narrow-width loss, so the diode feeds the loads their tails' current
XM12 C2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.26 as=1.26 pd=9.28 ps=9.28 $ one tenth of a tail; 4.35 um makes up the narrow-width loss, so the diode feeds the loads their tails' current
XM13 VDDA CMN C3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ senses through the gate only
XM14 CMFB VCM C4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side feeds the load diode
XR6 C3 C4 VSS sky130_fd_pr__res_high_po_0p35 l=40 $ as XR5
XM15 C3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.26 as=1.26 pd=9.28 ps=9.28 $ one tenth of a tail; 4.35 um makes up the narrow-width loss, so the diode feeds the loads their tails' current
XM16 C4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.26 as=1.26 pd=9.28 ps=9.28 $ one tenth of a tail; 4.35 um makes up the narrow-width loss, so the diode feeds the loads their tails' current

* load diode
XM17 DD CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, one fifth of a load
XM18 CMFB VBPC DD VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode gives the diode the load drain voltage

* power-down
XM19 CMFB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loads off
.ends gm_cell
