* Common-mode loop gain of each resonator node
.include ../cells/bias.spice
.include ../cells/gm_cell.spice
.include ../cells/q_cell.spice

* supplies and reference
VSUP vsup 0 {vdd}
RSUP vsup VDDA 1
VDIG vdig 0 {vddd}
RDIG vdig VDDD 1
VGND VSS 0 0
VPD PD 0 0
VPDB PDB VDDD 0
IREF VDDA IBIAS 10u
XBIAS VDDA VSS PD IBIAS VBN VBNC VBP VBPC VCM bias

* input through 200 ohm a side, 1.0 V common mode
VINP vinp_src 0 1.0
VINN vinn_src 0 1.0
RINP vinp_src VINP 200
RINN vinn_src VINN 200

* Cells wired as in the resonator, with each node's sense inputs split off so the loop can be opened there
XGIN VDDA VSS PDB VINP VINN AP AN SAP SAN VBN VBPC VCM gm_cell
XGBA VDDA VSS PDB BN BP AP AN SAP SAN VBN VBPC VCM gm_cell
XGAB VDDA VSS PDB AP AN BP BN SBP SBN VBN VBPC VCM gm_cell
XQ VDDA VSS BP BN BP BN VDDD VDDD 0 VDDD VBN VBP VBPC q_cell

* node capacitance at FTRIM = 32 with wire, off trim units left out
XCAP AP VSS sky130_fd_pr__cap_mim_m3_1 w=24.24 l=24.24
XCAN AN VSS sky130_fd_pr__cap_mim_m3_1 w=24.24 l=24.24
XCBP BP VSS sky130_fd_pr__cap_mim_m3_1 w=24.24 l=24.24
XCBN BN VSS sky130_fd_pr__cap_mim_m3_1 w=24.24 l=24.24
XUAP AP TAP sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32
XUAN AN TAN sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32
XUBP BP TBP sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32
XUBN BN TBN sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 m=32
XSAP TAP VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.99 as=12.99 pd=90.18 ps=90.18
XSAN TAN VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.99 as=12.99 pd=90.18 ps=90.18
XSBP TBP VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.99 as=12.99 pd=90.18 ps=90.18
XSBN TBN VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 ad=12.99 as=12.99 pd=90.18 ps=90.18
CWAP AP 0 40f
CWAN AN 0 40f
CWBP BP 0 40f
CWBN BN 0 40f

* Stand-in for the DAC outputs and the comparator input until those blocks exist
CLAP AP 0 30f
CLAN AN 0 30f
CLBP BP 0 30f
CLBN BN 0 30f

* loop breaks: closed at dc, common-mode test signal at ac
LAP AP SAP 1e6
LAN AN SAN 1e6
LBP BP SBP 1e6
LBN BN SBN 1e6
CIAP SAP inja 1
CIAN SAN inja 1
CIBP SBP injb 1
CIBN SBN injb 1
VINJA inja 0 dc 0 ac 1
VINJB injb 0 dc 0 ac 0

.control
set num_threads=1
save AP AN BP BN
ac dec 50 100k 2g
let loopa = -(v(AP) + v(AN))/2
let maga = abs(loopa)
let pha = 180/pi*cph(loopa)
meas ac fua when maga=1 fall=1
meas ac phua find pha at=fua
let pm_node_a = 180 + phua
let fu_node_a_mhz = fua/1e6
print pm_node_a fu_node_a_mhz
set pma = "$&pm_node_a"
alter VINJA ac = 0
alter VINJB ac = 1
ac dec 50 100k 2g
let loopb = -(v(BP) + v(BN))/2
let magb = abs(loopb)
let phb = 180/pi*cph(loopb)
meas ac fub when magb=1 fall=1
meas ac phub find phb at=fub
let pm_node_b = 180 + phub
let fu_node_b_mhz = fub/1e6
print pm_node_b fu_node_b_mhz
let phase_margin_deg = pm_node_b
if $pma < pm_node_b
  let phase_margin_deg = $pma
end
print phase_margin_deg
.endc
.end
