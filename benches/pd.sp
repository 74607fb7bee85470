* Power-down supply current

.include ../cells/kaybandpass.spice

.param period=23.364n edge=200p

* supplies for the macro left with decision 1, and for the one left with decision 0
Vdda1 vdda1_source 0 {vdd}
Rdda1 vdda1_source VDDA1 1
Vddd1 vddd1_source 0 {vddd}
Rddd1 vddd1_source VDDD1 1
Vdda0 vdda0_source 0 {vdd}
Rdda0 vdda0_source VDDA0 1
Vddd0 vddd0_source 0 {vddd}
Rddd0 vddd0_source VDDD0 1
Vreceiver RECEIVER 0 {vddd}

* reference current through a kit PMOS mirror from each VDDA
Vreference reference_supply 0 {vdd}
Ireference reference_gate 0 10u
Xmirror_in reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirror1 IBIAS1 reference_gate VDDA1 VDDA1 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirror0 IBIAS0 reference_gate VDDA0 VDDA0 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock running, PD high, input at its common mode
Vclock clock_source 0 pulse(0 {vddd} 5n {edge} {edge} {period/2-edge} {period})
Rclock clock_source CLK 50
Vpd PD 0 {vddd}
Vin VIN 0 1.0
Rinp VIN VINP 200
Rinn VIN VINN 200

* macros at FTRIM = 32 and QTRIM = 15, DOUT loaded as in use
* Every QTRIM bit is high because the Q cell's code inputs leak most there when VDDD is the lower supply.
Xdut1 VDDA1 VDDD1 0 VINP VINN IBIAS1 CLK PD 0 0 0 0 0 VDDD1 VDDD1 VDDD1 VDDD1 VDDD1 DOUT1 VALID1 kaybandpass
Xdut0 VDDA0 VDDD0 0 VINP VINN IBIAS0 CLK PD 0 0 0 0 0 VDDD0 VDDD0 VDDD0 VDDD0 VDDD0 DOUT0 VALID0 kaybandpass
Cdout1 DOUT1 0 50f
Cdout0 DOUT0 0 50f
Xreceiver1 CLK DOUT1 0 0 RECEIVER RECEIVER received1 sky130_fd_sc_hd__dfxtp_1
Xreceiver0 CLK DOUT0 0 0 RECEIVER RECEIVER received0 sky130_fd_sc_hd__dfxtp_1

* clock path and sequencer alone, for the budget lines
Vclock_path clock_path_supply 0 {vddd}
Vsequencer sequencer_supply 0 {vddd}
Xclock_path clock_path_supply 0 CLK PD CLKC_PATH CLKD_PATH CLKS_PATH clkgen
Xsequencer sequencer_supply 0 CLKS_PATH PD SHORT_ALONE VALID_ALONE sequencer
Cwire_clkc CLKC_PATH 0 15f
Cwire_clkd CLKD_PATH 0 15f

* last decision held on the delay flip-flop's dynamic node
.ic v(xdut1.xdelay.qi)=0 v(xdut0.xdelay.qi)={vddd}

* KLU, and only the currents that the measures average
.options klu
.save i(vdda1) i(vddd1) i(vdda0) i(vddd0) i(vclock_path) i(vsequencer)
.tran 1n 2u 0 1n

.control
run
meas tran vdda1_a avg i(vdda1) from=1u to=2u
meas tran vddd1_a avg i(vddd1) from=1u to=2u
meas tran vdda0_a avg i(vdda0) from=1u to=2u
meas tran vddd0_a avg i(vddd0) from=1u to=2u
let idd_ua_decision1 = abs(vdda1_a + vddd1_a) * 1e6
let idd_ua_decision0 = abs(vdda0_a + vddd0_a) * 1e6
let idd_ua = (idd_ua_decision1 gt idd_ua_decision0) * idd_ua_decision1 + (idd_ua_decision1 le idd_ua_decision0) * idd_ua_decision0
print idd_ua_decision1 idd_ua_decision0 idd_ua

* budget lines: analog with the reference, digital, clock path, sequencer
meas tran clock_path_a avg i(vclock_path) from=1u to=2u
meas tran sequencer_a avg i(vsequencer) from=1u to=2u
let analog_ua = abs(vdda1_a) * 1e6
let digital_ua = abs(vddd1_a) * 1e6
let clock_path_ua = abs(clock_path_a) * 1e6
let sequencer_ua = abs(sequencer_a) * 1e6
print analog_ua digital_ua clock_path_ua sequencer_ua
.endc
