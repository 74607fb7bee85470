* Two-output current-steering DAC
.subckt dac VDDA VDDD VSS Q QB VBN VBNC VBP VBPD PD AP AN BP BN

* balance the flip-flop's outputs
* Q drives the flip-flop's own QB and DOUT inverters, so QB is loaded up to match. With equal
* loads the two QB edges arrive within a few picoseconds of each other at every corner.
XC1 QB VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1 $ evens the loads on Q and QB

* order the driver edges
* The NAND pair lets u rise before d falls and d rise before u falls, so the gate drivers below
* never fight. Both symbols then start on a QB edge. The rise takes one stage more than the fall,
* and the slow stack in the u pull-down makes up for it.
XU1 u QB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ rise path, its width moves tt and ss more than ff and so evens the corners
XU2 u d VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch feedback
XU3 u QB xu VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72 $ slow stack, delays the fall path; its width centres the symbols over the corners
XU4 xu d VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72 $ as XU3
XD1 d Q VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Q leads QB, so its speed does not matter
XD2 d u VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch feedback
XD3 d Q xd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast stack, d falls soon after u rises
XD4 xd u VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD3

* swing the switch gates between VH and VL
* Each gate is pulled up by one PMOS to VH and down by another to VL, which sits 0.3 to 0.45 V above
* the tail node, so the off switch is just off. The rising gate passes the falling one with both
* switches on, and the tail node holds.
XG1 gp u VH VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XG2 gp d VL VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XG1
XG3 gn d VH VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XG1
XG4 gn u VL VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XG1

* high gate level
* VH is a replica switch's gate-source voltage above a fixed share of VDDA, so the on switch's
* source, the tail node, sits there and not at the node. The share tracks the node's common mode,
* and the replica takes out the switch's threshold over the corners.
XH1 VHT PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ string switch, long against the VDDD-level PD, wide for the drop of the short one
XH2 VHT VH VSS sky130_fd_pr__res_high_po_0p35 l=45 $ with XH4, puts the replica's source at about 0.55 of VDDA less its gate drop
XH3 VH VH VHS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half a switch at about half its current, so at its current density
XH4 VHS VSS VSS sky130_fd_pr__res_high_po_0p35 l=54 $ sets the tail node, about 10 uA in the string
XH5 VH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 $ holds VH while the gates draw their charge

* low gate level
* VL hangs from VDDA like VH, so the off switch's gate drive does not move when VDDD runs apart from VDDA.
XL1 VL VL VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, puts VL one PMOS gate drop under VDDA
XL2 VL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 uA, off in power-down
XL3 VL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 $ holds VL while the gates dump their charge

* tail of output A
XMA1 sa1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XMA2 sa2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XMA3 ca VBNC sa1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMA4 ca VBNC sa2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit

* steer the tail of output A
XMA5 AP gp ca VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ saturated over the node swing, 0.25 um holds the tail node within 8 mV over it
XMA6 AN gn ca VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to its twin

* half-current sources of output A
XMA7 pa1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit
XMA8 AP VBPD pa1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMA9 pa2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit
XMA10 AN VBPD pa2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* tail of output B
XMB1 sb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XMB2 sb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XMB3 cb VBNC sb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMB4 cb VBNC sb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit

* steer the tail of output B
XMB5 BP gp cb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ saturated over the node swing, 0.25 um holds the tail node within 8 mV over it
XMB6 BN gn cb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to its twin

* half-current sources of output B
XMB7 pb1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit
XMB8 BP VBPD pb1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMB9 pb2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit
XMB10 BN VBPD pb2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
.ends
