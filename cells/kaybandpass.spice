* kaybandpass top level

.include bias.spice
.include resonator.spice
.include comparator.spice
.include dff.spice
.include dac.spice
.include clkgen.spice
.include ../build/cells/sequencer.spice

.subckt kaybandpass VDDA VDDD VSS VINP VINN IBIAS CLK PD FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ QTRIM0 QTRIM1 QTRIM2 QTRIM3 DOUT VALID

* bias and clocks
Xbias VDDA VSS PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
Xclock VDDD VSS CLK PD CLKC CLKD CLKS clkgen
Xsequencer VDDD VSS CLKS PD SHORT VALID sequencer

* loop filter
* Each node's sense ports are tied to the node here, so a bench can open the common-mode loops.
Xresonator VDDA VSS PD SHORT VINP VINN AP AN BP BN AP AN BP BN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ QTRIM0 QTRIM1 QTRIM2 QTRIM3 VBT VBP VBPC VCM resonator

* quantizer, delay and feedback
Xcomparator VDDD VSS BP BN CLKC PD DECISION DECISIONB comparator
Xdelay VDDD VSS DECISION CLKD PD Q QB DOUT dff
Xdac VDDA VDDD VSS Q QB VBN VBNC VBP VBPD PD AP AN BP BN dac

* routing between blocks
Cwire_ap AP VSS 20f $ estimated wire
Cwire_an AN VSS 20f $ estimated wire
Cwire_bp BP VSS 30f $ estimated wire
Cwire_bn BN VSS 30f $ estimated wire
Cwire_vbn VBN VSS 50f $ estimated wire
Cwire_vbnc VBNC VSS 50f $ estimated wire
Cwire_vbt VBT VSS 50f $ estimated wire
Cwire_vbp VBP VSS 50f $ estimated wire
Cwire_vbpc VBPC VSS 50f $ estimated wire
Cwire_vbpd VBPD VSS 50f $ estimated wire
Cwire_vcm VCM VSS 30f $ estimated wire
Cwire_short SHORT VSS 30f $ estimated wire
Cwire_clkc CLKC VSS 15f $ estimated wire
Cwire_clkd CLKD VSS 15f $ estimated wire
Cwire_clks CLKS VSS 30f $ estimated wire
Cwire_decision DECISION VSS 5f $ estimated wire
Cwire_q Q VSS 15f $ estimated wire
Cwire_qb QB VSS 15f $ estimated wire
Cwire_dout DOUT VSS 20f $ estimated wire
Cwire_valid VALID VSS 20f $ estimated wire
.ends kaybandpass
