* Wake-up from power-down

.include ../cells/resonator.spice
.include fixtures.spice

.param period=23.364n edge=200p release={5n+2.5*period+edge/2}

* The resonator gets a supply of its own, so that its current, the sum of every Gm cell's bias, can be
* watched on the extracted netlist too.
Vresonator resonator_source 0 {vdd}
Rresonator resonator_source VDDR 1

* input at its common mode
Vin VIN 0 1.0
Rinp VIN VINP 200
Rinn VIN VINN 200

* macro wired as the top level, at mid trim codes
Xbias VDDA 0 PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
Xclock VDDD 0 CLK PD CLKC CLKD CLKS clkgen
Xsequencer VDDD 0 CLKS PD SHORT VALID sequencer
Xresonator VDDR 0 PD SHORT VINP VINN AP AN BP BN AP AN BP BN 0 0 0 0 0 VDDD 0 0 0 0 VBT VBP VBPC VCM resonator
Xcomparator VDDD 0 BP BN CLKC PD DECISION DECISIONB comparator
Xdelay VDDD 0 DECISION CLKD PD Q QB DOUT dff
Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPD PD AP AN BP BN dac
Cwire_ap AP 0 20f
Cwire_an AN 0 20f
Cwire_bp BP 0 30f
Cwire_bn BN 0 30f
Cwire_vbt VBT 0 50f
Cwire_vbp VBP 0 50f
Cwire_vbpc VBPC 0 50f
Cwire_vbpd VBPD 0 50f
Cwire_vcm VCM 0 30f
Cwire_vbn VBN 0 50f
Cwire_vbnc VBNC 0 50f
Cwire_short SHORT 0 30f
Cdout DOUT 0 50f
Xreceiver CLK DOUT 0 0 RECEIVER RECEIVER received sky130_fd_sc_hd__dfxtp_1

* KLU for the whole macro
.options klu
.save i(Vresonator) v(VBT)
.tran 1n 2.4u 0 1n

.control
run
wrdata bias.txt i(Vresonator) v(VBT)
.endc
