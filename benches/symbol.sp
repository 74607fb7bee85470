* Single DAC symbol response

.include ../cells/bias.spice
.include ../cells/resonator.spice
.include ../cells/dac.spice
.include ../cells/comparator.spice

.param period=23.364n edge=200p start=200n

* one loop filter path with its loads, mid trim codes and native Q
.subckt symbol_path VDDA VDDD Q QB BP BN
Xbias VDDA 0 0 IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
Iref VDDA IBIAS 10u
Vin VIN 0 1.0
Xresonator VDDA 0 0 0 VIN VIN AP AN BP BN AP AN BP BN 0 0 0 0 0 VDDD 0 0 0 0 VBT VBP VBPC VCM resonator
Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPD 0 AP AN BP BN dac
Xcomparator VDDD 0 BP BN 0 0 DECISION DECISIONB comparator
Cwire_ap AP 0 20f
Cwire_an AN 0 20f
Cwire_bp BP 0 30f
Cwire_bn BN 0 30f
.ends symbol_path

* supplies
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1

* reference path holds DOUT = 0; the other gets one DOUT = 1 symbol
Vq_base Q_BASE 0 0
Vqb_base QB_BASE 0 {vddd}
Vq_symbol Q_SYMBOL 0 pwl(0 0 {start} 0 {start+edge} {vddd} {start+period} {vddd} {start+period+edge} 0)
Vqb_symbol QB_SYMBOL 0 pwl(0 {vddd} {start} {vddd} {start+edge} 0 {start+period} 0 {start+period+edge} {vddd})
Xbase VDDA VDDD Q_BASE QB_BASE B0P B0N symbol_path
Xsymbol VDDA VDDD Q_SYMBOL QB_SYMBOL B1P B1N symbol_path

.tran 0.1n 400n 0 0.1n

.control
run
let response = v(b1p) - v(b1n) - v(b0p) + v(b0n)
meas tran first_v find response at=223.46n
meas tran second_v find response at=246.83n
meas tran third_v find response at=270.19n
let second_ratio = second_v / first_v
let third_ratio = -third_v / first_v
print second_ratio third_ratio
.endc
