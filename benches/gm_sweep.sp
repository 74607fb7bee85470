* Gm cell dc transfer
.include ../cells/bias.spice
.include ../cells/gm_cell.spice

* supplies and reference
VSUP vsup 0 {vdd}
RSUP vsup VDDA 1
VGND VSS 0 0
VPD PD 0 0
IREF VDDA IBIAS 10u
XBIAS VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
XINV PDB PD VDDA VSS inverter_bench

* input through 200 ohm a side, at the common mode that the cell's own loop gives its output, as in the gyrator
VCMI vcmi 0 1.0
EDP vinp_src vcmi vd 0 0.5
EDN vinn_src vcmi vd 0 -0.5
VD vd 0 0
RIP vinp_src INP 200
RIN vinn_src INN 200

* cell under test, outputs tied through an ammeter so the loop sets the common mode
XDUT VDDA VSS PDB INP INN OUTP OUTN OUTP OUTN DSP DSN VBT VBPC VCM gm_cell
XRD1 DSP DSN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRD2 DSP DSN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRD3 DSP DSN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRD4 DSP DSN VSS sky130_fd_pr__res_high_po_0p69 l=68

VOUT OUTP OUTN 0

* next cell input as real load
XLOAD VDDA VSS PDB OUTP OUTN LP LN LP LN LSP LSN VBT VBPC VCM gm_cell
XRL1 LSP LSN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRL2 LSP LSN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRL3 LSP LSN VSS sky130_fd_pr__res_high_po_0p69 l=68
XRL4 LSP LSN VSS sky130_fd_pr__res_high_po_0p69 l=68

CLP LP 0 3p
CLN LN 0 3p

.subckt inverter_bench Y A VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends inverter_bench

.control
set num_threads=1
save i(VOUT) OUTP @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id]
op
let node_cm_v = v(OUTP)
print node_cm_v
alter VCMI dc = $&node_cm_v
op
let node_cm_v = v(OUTP)
print node_cm_v
alter VCMI dc = $&node_cm_v
dc VD -0.6 0.6 0.01
let iout = i(VOUT)
wrdata gm_curve.txt iout
let g = deriv(iout)
meas dc gsmall find g at=0
meas dc ipos find iout at=0.5
meas dc ineg find iout at=-0.5
meas dc tail find @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] at=0
let gm_us = gsmall*1e6
let chord_ratio = (ipos-ineg)/1.0/gsmall
let tail_ua = tail*1e6
print gm_us chord_ratio tail_ua
.endc
.end
