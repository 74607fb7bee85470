* Common-mode loop gain of each resonator node
.include ../cells/resonator.spice

* supplies, 1 ohm source resistance
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1
Iref VDDA IBIAS 10u

* input through 200 ohm a side, 1.0 V common mode
Vinp vinp_source 0 1.0
Vinn vinn_source 0 1.0
Rinp vinp_source VINP 200
Rinn vinn_source VINN 200

* static controls, DOUT held at 1
Vpd PD 0 0
Vshort SHORT 0 0
Vclock CLOCK 0 0
Vq Q 0 {vddd}
Vqb QB 0 0
Vhigh VHIGH 0 {vddd}
Vftrim0 FTRIM0 0 0
Vftrim1 FTRIM1 0 0
Vftrim2 FTRIM2 0 0
Vftrim3 FTRIM3 0 0
Vftrim4 FTRIM4 0 0
Vftrim5 FTRIM5 0 0

* resonator with its sense ports split from the nodes, and the blocks that load the nodes
Xbias VDDA 0 PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
Xresonator VDDA 0 PD SHORT VINP VINN AP AN BP BN SAP SAN SBP SBN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ 0 0 0 0 VBT VBP VBPC VCM resonator
Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPD PD AP AN BP BN dac
Xcomparator VDDD 0 BP BN CLOCK PD DECISION DECISIONB comparator
Cwire_ap AP 0 20f
Cwire_an AN 0 20f
Cwire_bp BP 0 30f
Cwire_bn BN 0 30f

* Break each node's loop at the sense ports: closed at dc, common-mode test signal at ac.
Lap AP SAP 1e6
Lan AN SAN 1e6
Lbp BP SBP 1e6
Lbn BN SBN 1e6
Ciap SAP inja 1
Cian SAN inja 1
Cibp SBP injb 1
Cibn SBN injb 1
Vinja inja 0 dc 0 ac 1
Vinjb injb 0 dc 0 ac 0

.control
set num_threads=1
save AP AN BP BN VHIGH
op
let high = v(VHIGH)
set high = "$&high"
let node_a_cm_v = (v(AP) + v(AN))/2
let node_b_cm_v = (v(BP) + v(BN))/2
print node_a_cm_v node_b_cm_v

* FTRIM = 0, the least node capacitance
alter vinja ac = 1
alter vinjb ac = 0
ac dec 50 100k 2g
let loop = -(v(AP) + v(AN))/2
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fu when magnitude=1 fall=1
meas ac phu find phase at=fu
let pm_node_a_code0 = 180 + phu
print pm_node_a_code0
set pm1 = "$&pm_node_a_code0"
alter vinja ac = 0
alter vinjb ac = 1
ac dec 50 100k 2g
let loop = -(v(BP) + v(BN))/2
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fu when magnitude=1 fall=1
meas ac phu find phase at=fu
let pm_node_b_code0 = 180 + phu
print pm_node_b_code0
set pm2 = "$&pm_node_b_code0"

* FTRIM = 63, the most
alter vftrim0 dc = $high
alter vftrim1 dc = $high
alter vftrim2 dc = $high
alter vftrim3 dc = $high
alter vftrim4 dc = $high
alter vftrim5 dc = $high
alter vinja ac = 1
alter vinjb ac = 0
ac dec 50 100k 2g
let loop = -(v(AP) + v(AN))/2
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fu when magnitude=1 fall=1
meas ac phu find phase at=fu
let pm_node_a_code63 = 180 + phu
print pm_node_a_code63
set pm3 = "$&pm_node_a_code63"
alter vinja ac = 0
alter vinjb ac = 1
ac dec 50 100k 2g
let loop = -(v(BP) + v(BN))/2
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fu when magnitude=1 fall=1
meas ac phu find phase at=fu
let pm_node_b_code63 = 180 + phu
print pm_node_b_code63
set pm4 = "$&pm_node_b_code63"

let margins = vector(4)
let margins[0] = $pm1
let margins[1] = $pm2
let margins[2] = $pm3
let margins[3] = $pm4
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
.end
