* Bias distribution
.subckt bias VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VCM

* power-down inverter
XM1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives only the clamp gates
XM2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, drives only the clamp gates

* reference diode
XM3 IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, opens IBIAS in power-down
XM4 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS bias unit as a diode

* PMOS cascode gate
XM5 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NMOS unit
XM6 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long diode leaves the PMOS unit its saturation voltage

* PMOS unit gate
XM7 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NMOS unit
XM8 VBP VBPC PX VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode unit
XM9 PX VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS unit, diode through its cascode

* NMOS cascode gate
XM10 PY VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PMOS unit
XM11 VBNC VBPC PY VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode unit
XM12 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode leaves the NMOS unit its saturation voltage

* Gm tail gate line
XM18 PT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PMOS unit
XM19 VBT VBPC PT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode unit
XM20 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS bias unit as a diode

* common-mode reference
XM13 VT PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch
XR1 VT VCM VSS sky130_fd_pr__res_high_po_0p35 l=67.9 $ VCM at 0.64 of VDDA, 10 uA
XR2 VCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=124.1 $ also pulls VCM to VSS in power-down

* power-down clamps
XM14 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM15 VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM21 VBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM16 VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM17 VBPC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
.ends bias
