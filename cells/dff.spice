* TSPC delay flip-flop
.subckt dff VDDD VSS D CLK PD Q QB DOUT

* invert power-down
XI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XI1P pdb PD VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hvt for leakage

* sample D while the clock is low
XM1 x1 D VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows D within the low phase
XM2 a CLK x1 VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as M1
XM3 a D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for equal edges

* evaluate on the rising edge
XM4 b CLK VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase
XM5 b a y1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharge b early, for equal clock-to-Q
XM6 y1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as M5

* hold the output stage while the clock is high
XM7 qi b VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise of qi into the wide I2
XM8 qi CLK y2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slowed fall of qi, for equal clock-to-Q
XM9 y2 b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as M8

* pull the floating node high in power-down
* Only qi floats with the clock low, so it alone is held, at the level that gives DOUT low.
XM10 qi pdb VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, hvt

* buffer the outputs
* The DAC switches on the Q and QB edges, so mismatch in these two inverters shows up as unequal
* symbols. They are sized well above minimum and kept fast to avoid it.
XI2N Q qi VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives QB and the DOUT chain, three times minimum for a fast, well-matched edge
XI2P Q qi VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS, standard Vt for more overdrive
XI3N QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives QB's wire, its MIM load and the DAC's NAND pair
XI3P QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, standard Vt as I2
XI4N d1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on Q
XI4P d1 Q VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XI5N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper
XI5P d2 d1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper
XI6N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XI6P d3 d2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XI7N DOUT d3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 50 fF and a kit flip-flop input
XI7P DOUT d3 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS, hvt for leakage
.ends
