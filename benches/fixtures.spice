* Bench supplies, reference and clock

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

* clock through 50 ohm with 200 ps edges, first rising edge at 5 ns
Vclock clock_source 0 pulse(0 {vddd} 5n {edge} {edge} {period/2-edge} {period})
Rclock clock_source CLK 50

* power-down released at the falling edge after the third clock
Vpd pd_source 0 pwl(0 {vddd} {release-edge/2} {vddd} {release+edge/2} 0)
Rpd pd_source PD 50
