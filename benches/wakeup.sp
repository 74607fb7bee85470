* Wake-up from power-down

.include ../cells/kaybandpass.spice

.param period=23.364n edge=200p release={5n+2.5*period+edge/2}

* supplies, 1 ohm source resistance
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1
Vreceiver RECEIVER 0 {vddd}

* reference current through a kit PMOS mirror from VDDA
Vreference reference_supply 0 {vdd}
Ireference reference_gate 0 10u
Xmirror_in reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirror_out IBIAS reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock through 50 ohm; PD falls at the falling edge after the third clock
Vclock clock_source 0 pulse(0 {vddd} 5n {edge} {edge} {period/2-edge} {period})
Rclock clock_source CLK 50
Vpd pd_source 0 pwl(0 {vddd} {release-edge/2} {vddd} {release+edge/2} 0)
Rpd pd_source PD 50
Vin VIN 0 1.0
Rinp VIN VINP 200
Rinn VIN VINN 200

* macro at mid trim codes
Xdut VDDA VDDD 0 VINP VINN IBIAS CLK PD 0 0 0 0 0 VDDD 0 0 0 VDDD DOUT VALID kaybandpass
Cdout DOUT 0 50f
Xreceiver CLK DOUT 0 0 RECEIVER RECEIVER received sky130_fd_sc_hd__dfxtp_1

.save @m.xdut.xresonator.xgin.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgin.xm4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xresonator.xgab.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgab.xm4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xresonator.xgba.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgba.xm4.msky130_fd_pr__nfet_01v8[id]
.tran 1n 2.4u 0 1n

.control
run
wrdata tails.txt @m.xdut.xresonator.xgin.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgin.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgab.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgab.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgba.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresonator.xgba.xm4.msky130_fd_pr__nfet_01v8[id]
let release_us = 1e6 * (5n + 2.5 * 23.364n + 100p)
print release_us
.endc
