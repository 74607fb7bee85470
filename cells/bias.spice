* Bias distribution
.subckt bias VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM

* power-down inverter
XM1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so a PD high at VDDD 0.18 V under VDDA leaves it off
XM2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, drives only the clamp gates

* Gm tail reference
* IBIAS flows through this leg, so VBT carries the mismatch of one unit only. The cascode gate sits
* at VCM, which sets the node common mode, so the unit's drain follows the Gm tails' drain over the corners.
XM3 IBIAS PDB VBT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, opens IBIAS in power-down, short for its drop at ss
XM4 VBT VCM XT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ XT 70 to 110 mV under the tails' drain, low enough that XM7 stays saturated under VBP at ss
XM5 XT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.2615 as=1.2615 pd=9.28 ps=9.28 $ tail unit, widened from 4 for the narrow-width shift so the 40 um tails carry 100 uA at tt

* PMOS unit gate from a copy of the reference
XM6 XP VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.2615 as=1.2615 pd=9.28 ps=9.28 $ matched to XM5
XM7 VBP VCM XP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XM4, so XP sits at XT
XM8 VBP VBPD PR VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode unit, as in the DAC
XM9 PR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS unit, gate taken above its cascode

* PMOS cascode gate
XM10 VBPC VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.2615 as=1.2615 pd=9.28 ps=9.28 $ copy of XM5, sets only a level
XM11 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long diode leaves the PMOS unit its saturation voltage

* DAC PMOS cascode gate
* The PMOS units of the tree and the DAC get their own cascode line, above VBPC, so the DAC's
* cascodes keep their saturation at the node peak. VBPC then serves only the Gm and Q cells.
XM25 VBPD VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.2615 as=1.2615 pd=9.28 ps=9.28 $ copy of XM5, sets only a level
XM26 VBPD VBPD VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wider than XM11, splits the room above the node peak between the PMOS units and their cascodes at ff, 85 C, 1.71 V

* NMOS unit gate at the DAC units' drain voltage
XM12 PN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS unit
XM13 VBN VBPD PN VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode unit
XM14 VBN VBNC NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS cascode unit, as in the DAC
XM15 NR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, gate taken above its cascode

* NMOS cascode gate
XM16 PC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS unit
XM17 VBNC VBPD PC VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode unit
XM18 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode leaves the NMOS unit its saturation voltage

* common-mode reference
XM19 VT PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ divider switch, long against the VDDD-level PD, wide for the drop of the short one
XR1 VT VCM VSS sky130_fd_pr__res_high_po_0p35 l=72 $ VCM at 0.625 of VDDA, 10 uA, which splits the headroom between the NMOS tails at ss and the PMOS cascodes at ff
XR2 VCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=120 $ also pulls VCM to VSS in power-down

* power-down clamps
XM20 VBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM21 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM22 VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM23 VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM24 VBPC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
XM27 VBPD PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp, only holds a gate line in power-down
.ends bias
