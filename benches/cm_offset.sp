* Common-mode reference offset between the two loops on node A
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
XBIAS VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VCM bias

* input through 200 ohm a side, 1.0 V common mode
VINP vinp_src 0 1.0
VINN vinn_src 0 1.0
RINP vinp_src VINP 200
RINN vinn_src VINN 200

* The input cell gets a reference 15 mV high. This is an estimated 3-sigma offset between two cells' loops, from the
* sense pair and its tail units.
VOFS VCMX VCM 0
XGIN VDDA VSS PDB VINP VINN AP AN AP AN GINP GINN VBT VBPC VCMX gm_cell
XRGIN1 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGIN2 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGIN3 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGIN4 GINP GINN VSS sky130_fd_pr__res_high_po_0p69 l=68
XGBA VDDA VSS PDB BN BP AP AN AP AN GBAP GBAN VBT VBPC VCM gm_cell
XRGBA1 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGBA2 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGBA3 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGBA4 GBAP GBAN VSS sky130_fd_pr__res_high_po_0p69 l=68
XGAB VDDA VSS PDB AP AN BP BN BP BN GABP GABN VBT VBPC VCM gm_cell
XRGAB1 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGAB2 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGAB3 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRGAB4 GABP GABN VSS sky130_fd_pr__res_high_po_0p69 l=68
XQ VDDA VSS BP BN BP BN VDDD 0 0 VDDD VBT VBP VBPC q_cell

.control
set num_threads=1
op

* loads and tail before the offset
let inp0 = @m.xgin.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let inn0 = @m.xgin.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
let bap0 = @m.xgba.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let ban0 = @m.xgba.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
let tail0 = @m.xgin.xm3.msky130_fd_pr__nfet_01v8[id]
let vcm0 = (v(AP) + v(AN))/2
set inp0 = "$&inp0"
set inn0 = "$&inn0"
set bap0 = "$&bap0"
set ban0 = "$&ban0"
set tail0 = "$&tail0"
set vcm0 = "$&vcm0"

* apply the offset
alter VOFS dc = 0.015
op
let dinp = abs(@m.xgin.xm5.msky130_fd_pr__pfet_01v8_lvt[id] - $inp0)
let dinn = abs(@m.xgin.xm6.msky130_fd_pr__pfet_01v8_lvt[id] - $inn0)
let dbap = abs(@m.xgba.xm5.msky130_fd_pr__pfet_01v8_lvt[id] - $bap0)
let dban = abs(@m.xgba.xm6.msky130_fd_pr__pfet_01v8_lvt[id] - $ban0)
let worst = dinp
if dinn > worst
  let worst = dinn
end
if dbap > worst
  let worst = dbap
end
if dban > worst
  let worst = dban
end
let shift_pct = 100*worst/$tail0
let node_shift_mv = 1000*((v(AP) + v(AN))/2 - $vcm0)
print shift_pct node_shift_mv
.endc
.end
