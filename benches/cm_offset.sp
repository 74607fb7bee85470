* Current exchanged between the two common-mode loops on node A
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
XBIAS VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias

* input through 200 ohm a side, 1.0 V common mode
VINP vinp_src 0 1.0
VINN vinn_src 0 1.0
RINP vinp_src VINP 200
RINN vinn_src VINN 200

* cells wired as in the resonator; mismatch alone sets the offset between the two loops on node A
XGIN VDDA VSS PDB VINP VINN AP AN AP AN GINP GINN VBT VBPC VCM gm_cell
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

* each cell's loads less its tails is the current it pushes into the other cell on the node
let tail = @m.xgin.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xgin.xm4.msky130_fd_pr__nfet_01v8[id]
let push_in = @m.xgin.xm5.msky130_fd_pr__pfet_01v8[id] + @m.xgin.xm6.msky130_fd_pr__pfet_01v8[id] - tail
let push_ba = @m.xgba.xm5.msky130_fd_pr__pfet_01v8[id] + @m.xgba.xm6.msky130_fd_pr__pfet_01v8[id] - @m.xgba.xm3.msky130_fd_pr__nfet_01v8[id] - @m.xgba.xm4.msky130_fd_pr__nfet_01v8[id]
let push_in_ua = 1e6 * push_in
let push_ba_ua = 1e6 * push_ba
let tail_ua = 1e6 * tail
let shift_pct = 100 * (push_in - push_ba) / 2 / tail
let node_a_cm_v = (v(AP) + v(AN))/2
print push_in_ua push_ba_ua tail_ua shift_pct node_a_cm_v
.endc
.end
