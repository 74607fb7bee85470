* Bias tree headroom and DAC unit currents

.include ../cells/bias.spice
.include ../cells/gm_cell.spice
.include ../cells/dac.spice

* supplies, 1 ohm source resistance; the bias block has its own source so its current can be read
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1
Vbias bias_source 0 {vdd}
Rbias bias_source VDDA_BIAS 1

* ideal reference current, tree active, DOUT = 1 held on the DAC
* Q follows VDDD through a gain that the control block sets to 0 for the other symbol.
Iref VDDA IBIAS 10u
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Eq Q 0 vddd_source 0 1
Eqb QB 0 vddd_source Q 1

* Node pair about a common mode that the cell's own loop sets. Vout and Vin give the
* single-ended excursion, mirrored onto the other side.
Vout OUTP NODE 0
Eout NODE OUTN OUTP NODE 1
Vin INP NODE 0
Ein NODE INN INP NODE 1

* bias, one Gm cell with its degeneration and both DAC outputs on the node pair
Xbias VDDA_BIAS 0 PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
Xgm VDDA 0 PDB INP INN OUTP OUTN OUTP OUTN SP SN VBT VBPC VCM gm_cell
XR1 SP SN 0 sky130_fd_pr__res_high_po_0p69 l=68
XR2 SP SN 0 sky130_fd_pr__res_high_po_0p69 l=68
XR3 SP SN 0 sky130_fd_pr__res_high_po_0p69 l=68
XR4 SP SN 0 sky130_fd_pr__res_high_po_0p69 l=68
Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPD PD OUTP OUTN OUTP OUTN dac
Cwire_vbt VBT 0 150f
Cwire_vbp VBP 0 150f
Cwire_vbpc VBPC 0 150f
Cwire_vbpd VBPD 0 150f
Cwire_vcm VCM 0 130f

* Start-up copy: reference through a kit PMOS mirror, PD released at 100 ns, the node pair shorted
* and held at VSS in power-down
Vreference reference_supply 0 {vdd}
Ireference reference_gate 0 10u
Xmirror_in reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirror_out IBIAS_S reference_gate VDDA_S VDDA_S sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vdda_s vdda_s_source 0 {vdd}
Rdda_s vdda_s_source VDDA_S 1
Vpd_s pd_s_source 0 pwl(0 {vddd} 99.9n {vddd} 100.1n 0)
Rpd_s pd_s_source PD_S 50
Xpdb_p PDB_S PD_S VDDA_S VDDA_S sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdb_n PDB_S PD_S 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhold NODE_S PD_S 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_s VDDA_S 0 PD_S IBIAS_S VBN_S VBNC_S VBT_S VBP_S VBPC_S VBPD_S VCM_S bias
Xgm_s VDDA_S 0 PDB_S NODE_S NODE_S NODE_S NODE_S NODE_S NODE_S SP_S SN_S VBT_S VBPC_S VCM_S gm_cell
XR5 SP_S SN_S 0 sky130_fd_pr__res_high_po_0p69 l=68
XR6 SP_S SN_S 0 sky130_fd_pr__res_high_po_0p69 l=68
XR7 SP_S SN_S 0 sky130_fd_pr__res_high_po_0p69 l=68
XR8 SP_S SN_S 0 sky130_fd_pr__res_high_po_0p69 l=68
Xdac_s VDDA_S VDDD 0 Q QB VBN_S VBNC_S VBP_S VBPD_S PD_S NODE_S NODE_S NODE_S NODE_S dac
Cwire_vbt_s VBT_S 0 150f
Cwire_vbp_s VBP_S 0 150f
Cwire_vbpc_s VBPC_S 0 150f
Cwire_vbpd_s VBPD_S 0 150f
Cwire_vcm_s VCM_S 0 130f

.control
* A probe that cannot be read leaves a sentinel behind (-1 uA, -1e6 mV of headroom, 1 ms to start),
* so a figure never passes on a missing value. Probe suffixes go through variables, because
* ngspice reads $name[...] as an index into the variable.
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set id = "[id]"
set vds = "[vds]"
set vdsat = "[vdsat]"

* operating point at the node common mode
op
let vcm_ratio = v(VCM) / v(VDDA_BIAS)
let node_cm_v = v(NODE)
let ibias_v = v(IBIAS)
let bias_ua = abs(i(vbias)) * 1e6
let gm_tail_ua = (@m.xgm.xm3.$nfet$id + @m.xgm.xm4.$nfet$id) * 0.5e6
let cmfb_tail_ua = (@m.xgm.xm11.$nfet$id + @m.xgm.xm12.$nfet$id + @m.xgm.xm15.$nfet$id + @m.xgm.xm16.$nfet$id) * 0.25e6
let tail_reference_offset_mv = (v(xbias.xt) - 0.5 * (v(SP) + v(SN))) * 1e3
let dac_unit_min_ua = 1e6
let dac_unit_max_ua = 0
foreach unit xdac.xma1.$nfet xdac.xma2.$nfet xdac.xmb1.$nfet xdac.xmb2.$nfet xdac.xma7.$pfet xdac.xma9.$pfet xdac.xmb7.$pfet xdac.xmb9.$pfet
  let current = -1
  let current = abs(@m.$unit$id) * 1e6
  let dac_unit_min_ua = (current lt dac_unit_min_ua) * current + (current ge dac_unit_min_ua) * dac_unit_min_ua
  let dac_unit_max_ua = (current gt dac_unit_max_ua) * current + (current le dac_unit_max_ua) * dac_unit_max_ua
end
echo "operating point done"
print dac_unit_min_ua dac_unit_max_ua vcm_ratio node_cm_v ibias_v bias_ua gm_tail_ua cmfb_tail_ua tail_reference_offset_mv

* headroom over the node swing, 0.25 V a side on the inputs and the outputs (0 dBFS on node A)
foreach device xgm.xm3.$nfet xgm.xm4.$nfet xgm.xm11.$nfet xgm.xm12.$nfet xgm.xm15.$nfet xgm.xm16.$nfet xgm.xm7.$pfet xgm.xm8.$pfet xgm.xm18.$pfet
  save @m.$device$vds @m.$device$vdsat
end
foreach device xdac.xma1.$nfet xdac.xma2.$nfet xdac.xmb1.$nfet xdac.xmb2.$nfet xdac.xma3.$nfet xdac.xma4.$nfet xdac.xmb3.$nfet xdac.xmb4.$nfet
  save @m.$device$vds @m.$device$vdsat
end
foreach device xdac.xma7.$pfet xdac.xma9.$pfet xdac.xmb7.$pfet xdac.xmb9.$pfet xdac.xma8.$pfet xdac.xma10.$pfet xdac.xmb8.$pfet xdac.xmb10.$pfet
  save @m.$device$vds @m.$device$vdsat
end
foreach device xbias.xm4.$nfet xbias.xm5.$nfet xbias.xm6.$nfet xbias.xm7.$nfet xbias.xm10.$nfet xbias.xm14.$nfet xbias.xm15.$nfet xbias.xm8.$pfet xbias.xm9.$pfet xbias.xm12.$pfet xbias.xm13.$pfet xbias.xm16.$pfet xbias.xm17.$pfet
  save @m.$device$vds @m.$device$vdsat
end

* steering switches, the on one of each pair at the node trough with its gate at VH
* The DAC is still a schematic, so its switches are read through device probes. The first sweep holds
* DOUT = 0, and its margin is kept in a variable because the next sweep starts a new plot.
foreach device xdac.xma5.$nfet xdac.xma6.$nfet xdac.xmb5.$nfet xdac.xmb6.$nfet
  save @m.$device$vds @m.$device$vdsat
end
save v(xdac.gp) v(xdac.gn) v(xdac.vh)
alter @eq[gain] = 0
dc Vout -0.25 0.25 0.0625 Vin -0.25 0.25 0.0625
let headroom_switch_mv = 1e4
foreach device xdac.xma5.$nfet xdac.xmb5.$nfet
  let margin = -1e6
  let margin = vecmin(abs(@m.$device$vds) - abs(@m.$device$vdsat)) * 1e3
  let headroom_switch_mv = (margin lt headroom_switch_mv) * margin + (margin ge headroom_switch_mv) * headroom_switch_mv
end
let switch_gate_dout0_v = vecmin(v(xdac.gp))
print switch_gate_dout0_v
set switch_dout0_mv = $&headroom_switch_mv
alter @eq[gain] = 1

* every device with DOUT = 1
dc Vout -0.25 0.25 0.0625 Vin -0.25 0.25 0.0625
let headroom_dac_switch_mv = $switch_dout0_mv
foreach device xdac.xma6.$nfet xdac.xmb6.$nfet
  let margin = -1e6
  let margin = vecmin(abs(@m.$device$vds) - abs(@m.$device$vdsat)) * 1e3
  let headroom_dac_switch_mv = (margin lt headroom_dac_switch_mv) * margin + (margin ge headroom_dac_switch_mv) * headroom_dac_switch_mv
end
let switch_gate_dout1_v = vecmin(v(xdac.gn))
let vh_v = vecmin(v(xdac.vh))
print switch_gate_dout1_v vh_v
let headroom_gm_tail_mv = 1e4
foreach device xgm.xm3.$nfet xgm.xm4.$nfet xgm.xm11.$nfet xgm.xm12.$nfet xgm.xm15.$nfet xgm.xm16.$nfet
  let margin = -1e6
  let margin = vecmin(abs(@m.$device$vds) - abs(@m.$device$vdsat)) * 1e3
  let headroom_gm_tail_mv = (margin lt headroom_gm_tail_mv) * margin + (margin ge headroom_gm_tail_mv) * headroom_gm_tail_mv
end
let headroom_gm_cascode_mv = 1e4
foreach device xgm.xm7.$pfet xgm.xm8.$pfet xgm.xm18.$pfet
  let margin = -1e6
  let margin = vecmin(abs(@m.$device$vds) - abs(@m.$device$vdsat)) * 1e3
  let headroom_gm_cascode_mv = (margin lt headroom_gm_cascode_mv) * margin + (margin ge headroom_gm_cascode_mv) * headroom_gm_cascode_mv
end
let headroom_dac_mv = 1e4
foreach device xdac.xma1.$nfet xdac.xma2.$nfet xdac.xmb1.$nfet xdac.xmb2.$nfet xdac.xma3.$nfet xdac.xma4.$nfet xdac.xmb3.$nfet xdac.xmb4.$nfet xdac.xma7.$pfet xdac.xma9.$pfet xdac.xmb7.$pfet xdac.xmb9.$pfet xdac.xma8.$pfet xdac.xma10.$pfet xdac.xmb8.$pfet xdac.xmb10.$pfet
  let margin = -1e6
  let margin = vecmin(abs(@m.$device$vds) - abs(@m.$device$vdsat)) * 1e3
  let headroom_dac_mv = (margin lt headroom_dac_mv) * margin + (margin ge headroom_dac_mv) * headroom_dac_mv
end
let headroom_bias_mv = 1e4
foreach device xbias.xm4.$nfet xbias.xm5.$nfet xbias.xm6.$nfet xbias.xm7.$nfet xbias.xm10.$nfet xbias.xm14.$nfet xbias.xm15.$nfet xbias.xm8.$pfet xbias.xm9.$pfet xbias.xm12.$pfet xbias.xm13.$pfet xbias.xm16.$pfet xbias.xm17.$pfet
  let margin = -1e6
  let margin = vecmin(abs(@m.$device$vds) - abs(@m.$device$vdsat)) * 1e3
  let headroom_bias_mv = (margin lt headroom_bias_mv) * margin + (margin ge headroom_bias_mv) * headroom_bias_mv
end
let headroom_mv = headroom_gm_tail_mv
let headroom_mv = (headroom_gm_cascode_mv lt headroom_mv) * headroom_gm_cascode_mv + (headroom_gm_cascode_mv ge headroom_mv) * headroom_mv
let headroom_mv = (headroom_dac_mv lt headroom_mv) * headroom_dac_mv + (headroom_dac_mv ge headroom_mv) * headroom_mv
let headroom_mv = (headroom_bias_mv lt headroom_mv) * headroom_bias_mv + (headroom_bias_mv ge headroom_mv) * headroom_mv
let headroom_mv = (headroom_dac_switch_mv lt headroom_mv) * headroom_dac_switch_mv + (headroom_dac_switch_mv ge headroom_mv) * headroom_mv
echo "headroom sweep done"
print headroom_mv headroom_gm_tail_mv headroom_gm_cascode_mv headroom_dac_mv headroom_dac_switch_mv headroom_bias_mv

* start-up after power-down
save @m.xgm_s.xm3.$nfet$id @m.xgm_s.xm4.$nfet$id @m.xdac_s.xma1.$nfet$id @m.xdac_s.xma7.$pfet$id
tran 1n 2.1u 0 1n
let start_us = 0
let start_tail_peak_ratio = 0
foreach unit xgm_s.xm3.$nfet xgm_s.xm4.$nfet
  let last_us = 1e3
  let peak = 1e3
  unlet current final outside
  let current = abs(@m.$unit$id)
  let final = mean(current[length(current) - 101, length(current) - 1])
  let outside = abs(current / final - 1) gt 0.02
  let last_us = (vecmax(time * outside) - 100n) * 1e6
  let start_us = (last_us gt start_us) * last_us + (last_us le start_us) * start_us
  let peak = vecmax(current) / final
  let start_tail_peak_ratio = (peak gt start_tail_peak_ratio) * peak + (peak le start_tail_peak_ratio) * start_tail_peak_ratio
end
let start_dac_peak_ratio = 0
foreach unit xdac_s.xma1.$nfet xdac_s.xma7.$pfet
  let last_us = 1e3
  let peak = 1e3
  unlet current final outside
  let current = abs(@m.$unit$id)
  let final = mean(current[length(current) - 101, length(current) - 1])
  let outside = abs(current / final - 1) gt 0.02
  let last_us = (vecmax(time * outside) - 100n) * 1e6
  let start_us = (last_us gt start_us) * last_us + (last_us le start_us) * start_us
  let peak = vecmax(current) / final
  let start_dac_peak_ratio = (peak gt start_dac_peak_ratio) * peak + (peak le start_dac_peak_ratio) * start_dac_peak_ratio
end
let start_tail_ua = mean(abs(@m.xgm_s.xm3.$nfet$id)[length(time) - 101, length(time) - 1]) * 1e6
echo "start-up done"
print start_us start_tail_peak_ratio start_dac_peak_ratio start_tail_ua
.endc
