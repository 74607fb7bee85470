* Resonator with its loads

* supplies, 1 ohm source resistance
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1

* Reference current. The release transient starts it with PD, because an ideal source into the
* opened IBIAS pin has nowhere to go in power-down; the ac run sees only its dc value.
Iref VDDA IBIAS dc 10u pulse(0 10u {release+1n} 1n 1n 1 2)

* input, 200 ohm a side; the pulse kicks the ringing test
Vinp vinp_source 0 dc 1.0 ac 0.5 pulse(1.0 1.01 {kick} 1n 1n 46n 1)
Vinn vinn_source 0 dc 1.0 ac -0.5 pulse(1.0 0.99 {kick} 1n 1n 46n 1)
Rinp vinp_source VINP 200
Rinn vinn_source VINN 200

* test currents into each node pair, zero but in the model's node fit
Iprobe_a AN AP dc 0 ac 0
Iprobe_b BN BP dc 0 ac 0

* Release from power-down for the ringing test: PD falls at release and SHORT at clock 56, as the
* sequencer does it. The ac run takes the dc values, with PD and SHORT low.
.param release=20n short_falls={release+55.5*23.364n} kick={short_falls+50n} edge=200p
Vpd PD 0 dc 0 pulse({vddd} 0 {release-edge/2} {edge} {edge} 1 2)
Vshort SHORT 0 dc 0 pulse({vddd} 0 {short_falls-edge/2} {edge} {edge} 1 2)

* static controls; trim bits follow ftrim and qtrim, and a search sets them by alter
.param ftrim=32 qtrim=0
Vclock CLOCK 0 0
Vq Q 0 {vddd}
Vqb QB 0 0
Vftrim0 FTRIM0 0 {vddd*(floor(ftrim/1)-2*floor(ftrim/2))}
Vftrim1 FTRIM1 0 {vddd*(floor(ftrim/2)-2*floor(ftrim/4))}
Vftrim2 FTRIM2 0 {vddd*(floor(ftrim/4)-2*floor(ftrim/8))}
Vftrim3 FTRIM3 0 {vddd*(floor(ftrim/8)-2*floor(ftrim/16))}
Vftrim4 FTRIM4 0 {vddd*(floor(ftrim/16)-2*floor(ftrim/32))}
Vftrim5 FTRIM5 0 {vddd*(floor(ftrim/32)-2*floor(ftrim/64))}
Vqtrim0 QTRIM0 0 {vddd*(floor(qtrim/1)-2*floor(qtrim/2))}
Vqtrim1 QTRIM1 0 {vddd*(floor(qtrim/2)-2*floor(qtrim/4))}
Vqtrim2 QTRIM2 0 {vddd*(floor(qtrim/4)-2*floor(qtrim/8))}
Vqtrim3 QTRIM3 0 {vddd*(floor(qtrim/8)-2*floor(qtrim/16))}

* resonator, DAC outputs and comparator input as in the top level
Xbias VDDA 0 PD IBIAS VBN VBNC VBT VBP VBPC VBPD VCM bias
Xresonator VDDA 0 PD SHORT VINP VINN AP AN BP BN AP AN BP BN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ QTRIM0 QTRIM1 QTRIM2 QTRIM3 VBT VBP VBPC VCM resonator
Xdac VDDA VDDD 0 Q QB VBN VBNC VBP VBPD PD AP AN BP BN dac
Xcomparator VDDD 0 BP BN CLOCK PD DECISION DECISIONB comparator
Cwire_ap AP 0 20f
Cwire_an AN 0 20f
Cwire_bp BP 0 30f
Cwire_bn BN 0 30f
