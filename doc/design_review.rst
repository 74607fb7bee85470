Design review
=============

The findings below come from the design review of the kaybandpass plan, held before design
work. Each finding is a concrete failing case worked through the plan by hand calculation or a
small behavioural loop. The table keeps each one with the change it caused and the test or run
that now covers it. A case found later in a second reading of the plan follows the same form
(S1). The review of the first cut (C1 to C13) read its netlists, benches, notes and one clean-clone
CI run, and its findings follow in a second table. The review of the signed-off design (D1 to D8)
read the design as the radio runs it, after a wake-up, over temperature, at the node swing and in
the 200 kHz channel, and its findings follow in a third table. The review of the radio-state
repairs (F1 to F7), one finding of the review of the layout and assembly plan (G5), one on the
datasheet's wake-up statements (H1) and one on the drawn resonator's gate contacts (H2) follow in
a fourth.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - A Q trim built as a 4-bit tail DAC in a lightly degenerated pair moves the node
       conductance by 4 to 23 uS a step against 0.42 uS wanted, so code 1 already
       puts the poles in the right half-plane.
     - The Q cell is fixed and heavily degenerated (Gm/14). QTRIM steers k/15 of its
       output through a cascoded binary divider, so one step is Gm/210 at every corner.
     - trim bench, which prints Q at every QTRIM code (row qtrim_monotonic); rows q_trimmed,
       q_ringing
   * - R2
     - high
     - With 100 uA cells the 0.46 V node peak is close to full steering, and the chord Gm
       of the gyrator pair drops 4 to 6%, which costs the SNDR row its margin.
     - Gyrator and input cells run at 200 uA. Chord Gm at the node peak must stay at
       least 0.99 of small-signal.
     - gm_sweep bench (row chord_gm)
   * - R3
     - medium
     - With the input weight equal to the node-A DAC weight, the signal transfer at f0 is
       pi/4, so a 71 mV input reads -5.1 dBFS at the bit stream.
     - dBFS is read at the bit stream. Full scale is 127 mV peak differential and
       -3 dBFS is 90 mV.
     - modulator bench (row tone_level, -3 +/- 0.2 dBFS)
   * - R4
     - medium
     - Two integrating common-mode loops on one node fight: a 4 to 5 mV reference offset
       moves 25 to 48 uA between the cells, and breaking one loop hides the other.
     - Each cell's common-mode feedback is a finite-gain transconductance (about 0.5 mS),
       so loops on a node add like conductances. Each node's loop is broken at the node
       with every cell attached.
     - loops bench (row loop_stability); cm_offset bench with a 15 mV reference offset,
       twice the Pelgrom estimate of 3 sigma for the sense pair (row cm_offset_shift)
   * - R5
     - medium
     - With the usual subtracting DAC the loop has NTF poles at 1.41 and the nodes run
       to the rails.
     - DOUT = 1 when V(BP) > V(BN), and a DOUT = 1 symbol raises both node voltages in
       the sense in which VINP - VINN drives node A.
     - symbol bench: one DAC symbol gives node-B samples of +1, 0 and -1 unit (rows
       symbol_first, symbol_third); planted fault gyrator_same_sign
   * - R6
     - high
     - The kit's MIM edge term and the resistor corners move Gm/C over a span of about
       2.0, so a bank of 1.85 leaves f0 3.3% low at ss and 85 C and 3.4% high at ff and
       -40 C.
     - The FTRIM bank spans at least 2.05, and its worst step is 1.7% of f0.
     - trim bench at every corner and at -40, 27 and 85 C (row f0_trimmed)
   * - R7
     - high
     - The search set QTRIM and then moved FTRIM across a carry. Off units with 1 Mohm
       paths changed the node loss, and Q went negative with no check after it.
     - The search repeats both codes until neither changes, and ends with an ac check and a
       ringing transient at the final pair. Off units leak only, and an on switch's RC
       per unit is at most 20 ps.
     - trim bench (rows f0_trimmed, q_trimmed, q_ringing)
   * - R8
     - medium
     - Holding every TSPC node in power-down makes a static path of tens of uA at ff,
       85 C and 1.89 V when the last decision was 0.
     - The SR latch is reset in power-down, and only the TSPC node that floats with the
       clock low is held, at the level that makes DOUT low.
     - pd bench, whose two macros start from either value of the last decision held on
       the flip-flop's dynamic node (row powerdown_current)
   * - R9
     - high
     - Run one after another, the benches take about 90 minutes, and a fault aimed at
       the modulator bench adds 45 more.
     - signoff runs bench runs in parallel. No fault aims at the modulator bench, the
       trim search uses ac runs and one ringing transient, and the comparator offset is
       found by bisection.
     - CI's own time, printed by .ci/run (29 minutes on 8 cores); the modulator bench prints its
       transient time (about 22 minutes of one core a corner)
   * - R10
     - high
     - The SNDR budget left out the trim residual and Gm compression. At Q = 60 and f0
       1% low the model gives 44.5 dB.
     - The budget starts from Q = 120 and f0 0.85% off, with 200 uA cells and a trimmed Q
       target of 120 or more.
     - model bench at every corner, with parameters from its own block runs at the trimmed
       codes (row sndr, judged at ss)
   * - R11
     - medium
     - A latch-based clock gate toggles in power-down, and a reference dumped to VSS keeps
       drawing 10 uA.
     - A static gate blocks CLK ahead of every clock node in power-down, and IBIAS is
       opened. The pd bench sources IBIAS from VDDA through a kit PMOS mirror.
     - pd bench with a line for each part (rows pd_analog, pd_clock_path, pd_sequencer,
       powerdown_current); wakeup bench (row bias_settling)
   * - R12
     - low
     - The sequencer's flip-flops leak 18 to 21 nA each at ff and 100 C, not 10 nA, and
       the plan's event times were half a clock late.
     - The budget uses the synthesised cell mix. Clock n comes (n - 1/2) T after PD falls
       at a falling CLK edge.
     - modulator bench (rows capacitor_release, valid_clock); logic bench, whose testbench
       checks SHORT and VALID against its own reference model after every release of PD, with
       PD asserted again at counts 55, 56, 63 and 64 and in one-clock pulses, on the RTL and the
       gate netlist (rows logic_bench, logic_reset; planted fault sequencer_short_late)
   * - S1
     - high
     - Trim codes are chosen at one supply, but the supply may then move from 1.71 to
       1.89 V. At ss and 85 C the search chose QTRIM = 13 with Q = 195 at 1.71 V, and at
       1.89 V the same codes gave Q = -402 and f0 1.22% high.
     - The Q cell's divider cascodes were in triode at 1.71 V, and are now long enough to
       stay saturated, so the trimmed Q stays above 100 over the supply range. The Gm cells
       still move f0 by about 3%/V, so the search aims f0 at the value that centres that
       drift over the range. The worst error was +0.96% at ss and 85 C. This aim was later
       replaced by the search of C2.
     - trim bench: f0_error_pct, q and q_ring are the worst of 1.71 V, the corner's supply
       and 1.89 V with the codes held (rows f0_trimmed, q_trimmed, q_ringing)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - high
     - loop_stability passed at 45.002 degrees at ff on nodes that the loops bench rebuilt
       from the cells, without the bank's off units and with 30 fF standing in for the DAC
       and comparator. On the real resonator netlist node A read 44.7 degrees at tt.
     - The resonator brings each node's sense inputs out as ports (SAP, SAN, SBP, SBN) that
       the top level ties to the node. The CMFB line's capacitance was cut about four times
       by shorter loads, and the sense degeneration set for 55 degrees with margin.
     - loops bench on the resonator's extraction with the DAC, comparator and whole bank, at
       FTRIM = 0 and 63 (row loop_stability); doc/notes/cm-loop-margin.md
   * - C2
     - high
     - f0 drifted by about 3%/V with the codes held, and the search aimed at a coefficient
       typed in from earlier runs. The worst trimmed error was +0.96%.
     - The drift was traced to node capacitance (the Gm itself falls 0.17% over the range),
       mostly the DAC's output and Gm_BA's input, and is not removed. The search finds FTRIM
       at the corner's supply and keeps the neighbour with the least worst error over 1.71 V,
       the corner's supply and 1.89 V. No coefficient is typed in.
     - trim bench, which prints the drift left (f0_drift_pct_per_v) and the worst error
       (row f0_trimmed); doc/notes/trim-supply-drift.md
   * - C3
     - high
     - QTRIM was chosen at the corner's supply while 1/Q falls by up to 0.005 from 1.71 V to
       1.89 V, so a third of the landing window went unstable at 1.89 V.
     - QTRIM is chosen on the span of 1/Q over the two supply ends: the least 1/Q nearest
       1/170 and the greatest at most 1/60.
     - trim bench printing 1/Q at both ends for the chosen and neighbouring codes;
       test_trim.py with a synthetic drift of -0.005 (rows q_trimmed, q_ringing)
   * - C4
     - medium
     - The reference diode was not cascoded, so the DAC units ran 6.4% low at tt.
     - The tree is cascoded from the reference, with the DAC's reference leg at the DAC
       units' drain voltage, and the Gm tails fed from a leg whose cascode gate is VCM.
       No plain unit hangs on a cascoded gate line, so the tree needs no start-up circuit.
     - headroom bench (rows dac_unit_low, dac_unit_high, headroom) with its start-up
       transient; wakeup bench (row bias_settling); doc/notes/bias-reference-cascode.md
   * - C5
     - medium
     - Full scale follows the resistor corner through Gm_in while I_DAC follows the
       reference. With the DAC units right the tone at tt falls to about -3.34 dBFS.
     - tone_level holds at tt alone, with the reason in the row. Gm_in is 4% above the
       gyrator cells (degeneration 64.4 um against 68 um).
     - modulator bench at tt (row tone_level)
   * - C6
     - medium
     - The wakeup bench read tail currents by device name, which extraction renumbers.
     - The bench gives the resonator a supply of its own and watches its current and the
       tail gate line VBT, each averaged over a clock.
     - wakeup bench on the extraction (row bias_settling)
   * - C7
     - medium
     - A model fault that halves one half-current source moves the loop by only 1 dB.
     - The model fault exchanges DAC output A's steering gates. Trim does not see it, and on
       the model at ss the bit stream loses its tone (SNDR at most -22.6 dB, against 55.3 dB).
     - model bench at ss (planted fault dac_a_gates_exchanged, caught by row sndr)
   * - C8
     - medium
     - Interdigitated fingers could grow the resonator from 127 to about 415 devices and CI
       past 60 minutes.
     - Large devices are drawn with few fingers and the input pairs and cascodes share their
       diffusion. The extraction holds 199 transistors against 209 schematic devices.
     - .ci/run's printed time (31 minutes on a clean clone); transient_s of the modulator bench
       on the extraction (16 to 17 minutes a corner)
   * - C9
     - low
     - gm_sweep drove the cell at 1.0 V, cm_offset typed its offset, the Q cell's divider
       shared one mismatch draw, and the bench fixtures were written out three times.
     - Chord Gm at the common mode that the cell's own loop sets; cm_offset takes the current
       exchanged between node A's two loops from a 30-sample mismatch run; divider units are
       separate instances; wakeup and modulator share benches/fixtures.spice (pd keeps its
       own two-macro supplies).
     - gm_sweep (row chord_gm), cm_offset (row cm_offset_shift, 3 sigma of 30 samples)
   * - C10
     - medium
     - The DAC's tail node dipped at every transition, so the two symbols carried different
       charge.
     - Low-swing switch gates from VDDD to a level near the tail node, driven in an order
       that keeps one switch on. The flip-flop's Q and QB inverters were widened, and the
       corners read 0.024% to 0.043% of a symbol. Mismatch still reads 0.133% at worst in 30
       samples, from the switch pairs' Vt mismatch and the shared edge path.
     - dac bench (rows dac_symbol_asymmetry, dac_symbol_asymmetry_mismatch, the second
       listed in signoff/pending); doc/notes/dac-equal-charge.md
   * - C11
     - low
     - The SNDR left the tone's bins out of the noise without counting the noise under them.
     - The noise under the tone's bins is counted at the mean of the other in-band bins, and
       the tone's power less that noise is the signal.
     - test_spectrum.py with a tone in white noise of known density, on 512 clocks in
       +/-1 MHz and on 65,536 clocks in 200 kHz
   * - C12
     - high
     - model_agreement judges only the tone, so a model could miss why ss loses SNDR.
     - The model carries the resonator's two nodes as fitted from ac runs at the trimmed codes,
       Gm compression from the cell's dc sweep, the comparator's offset and hysteresis, each DAC
       output's steady currents, switching delays and transition charge, and the clock taps'
       skew, all from block runs at the bench's corner. The modulator bench prints the model's
       SNDR over the same 512 clocks beside the transistors', taken over 16 noise seeds because
       one 512-clock record moves by about 2 dB (doc/notes/model-sndr-record-spread.md).
     - modulator bench at every corner (rows model_agreement and sndr_agreement)
   * - C13
     - medium
     - The ideal loop loses a tone below about -37 dBFS while the circuit keeps one.
     - The circuit as built no longer keeps one: at -40 dBFS at tt its bit stream holds the
       fs/2 pattern for all 512 clocks. The model at the same codes gives that pattern or a
       run of one symbol for most seeds, so model and circuit agree, and the datasheet states
       the level below which no tone comes out.
     - make low-level (sweeps/sweeps.toml, row low_level_agreement); make level-sweep on the
       model at ss

Review of the signed-off design
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - high
     - An off bank unit's bottom plate has no DC path but its switch's leakage. Trim's ac run
       sees it at VSS, but after PD falls it follows the node to about 1.07 V and stays. The
       release moved f0 by +0.36% at tt, +0.52% at ss and +0.17% at ff on the extraction at
       fixed codes, against trim residuals of up to 0.85%.
     - SHORT now holds every bank unit on until clock 56, through a NOR with each FTRIM bit, so
       the plates stay at VSS while the nodes rise and the off switches open at the level that
       the ac run sees. A hold level at the running common mode was tried first and dropped,
       because the nodes dip to VSS at release. Nothing new sits on a node while the macro
       runs, so no loss is added to the Q budget. After the change the shift reads 0.000%,
       0.000% and +0.011% (doc/notes/bank-plates-release.md).
     - trim bench: f0 from free ringing after a release from power-down, worst over the supply
       range (row f0_after_release at every corner and temperature); row q_ringing from the
       same transient
   * - D2
     - high
     - The DAC's on switch sat in triode with its gate at VDDD, so the tail node followed the
       node and each transition left a charge of about -1.1% of a symbol per volt of node
       voltage, which mixes the input to its image about f0. The dac bench held every output at
       1.05 V, where none of this shows.
     - The switch gates rise to VH, a replica switch's gate drop above a share of VDDA, so the
       pair stays saturated and the tail node sits at 0.41 to 0.54 V over the swing. The charge
       now moves by -0.09 to -0.13% of a symbol per volt. The dac bench steps its loads through
       -0.5, 0 and +0.5 V about VCM and judges the worst level, and the model takes each
       residual's slope with the node voltage from the same run (doc/notes/dac-equal-charge.md).
     - dac bench (rows dac_symbol_asymmetry and dac_symbol_asymmetry_mismatch, the second in
       signoff/pending); make channel prints the image for the circuit and the model
   * - D3
     - high
     - The binding SNDR row is judged in 200 kHz on the model, but the model met the
       transistors only on 512 clocks in +/-1 MHz, where the channel is three bins wide.
     - make channel runs the whole circuit at ss for 4096 clocks after VALID and judges it in
       the 200 kHz channel against the model at the same codes, tone and clocks, without and
       with its noise term, and prints the image in dBc for each. Its first run, on the design
       before D1 and D2 were mended, read 58.9 dB on transistors against 47.2 dB (noiseless)
       and 51.7 dB (with noise) on the model, while +/-1 MHz agreed within 0.1 dB. The model's
       own channel figure over 4096 clocks spreads from 45.9 to 65.1 dB with the tone's phase,
       so one record cannot settle 2 dB (doc/notes/channel-record-spread.md, signoff/pending).
     - make channel (sweeps/channel.toml, row channel_agreement); results in the datasheet
   * - D4
     - high
     - With the codes held, f0 falls by about 0.075%/C, so a code holds 1% only over about
       10 C, and the datasheet's trim procedure needs node B, which is not a pin.
     - The drift is printed by the trim bench and located: -0.042%/C from the degeneration
       resistors' temperature coefficient and -0.033%/C from the 2/gm share
       (doc/notes/f0-temperature-drift.md). The 0.03%/C goal is not reached (F3 below
       corrects the reason first given here). FTRIM is chosen from DOUT alone by the
       least bit-stream noise in the channel (kaybandpass/dout_trim.py); no observable for QTRIM
       was found in the bit stream (doc/notes/dout-trim.md).
     - trim bench (f0_drift_pct_per_c); test_dout_trim.py on synthetic streams and on the
       loop model; model bench at every corner (row dout_trim); the whole-circuit check is in
       signoff/pending
   * - D5
     - medium
     - chord_gm and headroom were judged at the -3 dBFS node peak, while the datasheet rates the
       macro to 0 dBFS, and the DAC's PMOS cascodes shared VBPC with the Gm cells (headroom
       -20.7 mV at ff, 85 C, 1.71 V, res and cap high).
     - Both rows are judged at the 0 dBFS peak (0.50 V differential). The DAC's cascodes have
       their own line VBPD, and the crossing reads +5.9 mV. Chord Gm reads 0.9884 at ff at the
       new peak; 11% more tail current raised it to 0.9916 but cost 12 mV of headroom and
       3.3 dB of model SNDR at ss, so it was not kept (doc/notes/swing-rows-full-scale.md).
     - gm_sweep bench (row chord_gm, in signoff/pending) and headroom bench (row headroom);
       make crossings
   * - D6
     - high
     - CI took 53 minutes on 8 cores, and its run folders added up to about 660 minutes of one
       core, far past 120 minutes on a 2-core machine.
     - The locked rows start the whole-circuit and model runs first. The trim search predicts
       its codes from f0 proportional to 1/C and reuses its points (14 to 18 ac evaluations a
       corner instead of 26 to 31), the drawn resonator's configuration runs the search alone,
       and the pd and wakeup decks run on KLU with only the vectors that they use
       (doc/notes/ci-run-time.md). .ci/run prints its CPU time beside its wall time. A
       clean-clone run took 45 min 44 s of wall time and 295 minutes of CPU on 8 cores, so the
       200-minute goal is not met and stands in signoff/pending.
     - .ci/run's printed wall and CPU time
   * - D7
     - medium
     - The second-order loop keeps no tone below about -36 dBFS at tt, and low_level_check had
       not been rerun on the final design.
     - make low-level is rerun on this design, and the datasheet states the dead zone. The
       fourth-order loop is the remedy.
     - make low-level (sweeps/sweeps.toml, row low_level_agreement)
   * - D8
     - low
     - The drawn resonator leaves about half of its area empty, with long node wires.
     - The README gives its area (266 by 621 um after the bank gates were added). A compact
       floorplan comes with the next drawn blocks, when the macro is assembled.
     - doc/resonator_layout.png and the README

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - F1
     - medium
     - VDDA and VDDD may differ by 0.18 V, but no bench ran them apart. With VDDA 1.89 V and
       VDDD 1.71 V at ff, 85 C, PMOS devices on VDDA with VDDD-level gates kept 0.18 V of gate
       drive in power-down (the DAC's VH string 0.226 uA, the bias block 1.08 uA), and with VDDA
       1.71 V and VDDD 1.89 V the DAC's off switch leaked 0.42% of its tail, because VH came
       from VDDA and VL from VDDD.
     - Every first VDDA stage on PD, SHORT, FTRIM or QTRIM has an input PMOS of l = 0.5 um (G5).
       VL now hangs from VDDA like VH, and the DAC's edge latch was re-balanced for it. The pd
       bench runs with QTRIM = 15. At ff, 85 C it reads 0.095 uA in total and 0.0015 uA on VDDA
       with VDDD low, and 0.131 uA and 0.0009 uA with VDDA low (3.28 and 0.16 uA before). The
       off switch leaks 0.009% of its tail with VDDA low, against 0.41% before
       (doc/notes/split-supplies.md). The datasheet states that the supplies may differ.
     - pd and dac benches at the crossings ff_hot_vddd_low and ff_hot_vdda_low (make crossings)
       and by `signoff sim ... pd --corner ff --at vddd=1.71`; rows powerdown_current, pd_analog
       and dac_symbol_asymmetry
   * - F2
     - medium
     - After SHORT falls an off bank plate follows the node swing below VSS at each trough and
       its off switch conducts, so over milliseconds the plate is pumped to about +0.16 V at
       85 C, which moves f0 by about +0.10%. The trim bench's 2.7 us ringing cannot see it.
     - A long transient of one bank unit with the 0 dBFS swing shows the pump: +163.8 mV at tt,
       85 C and +160.3 mV at ff, 85 C after 3 ms. The first fix, the bank switches' sources on
       a quiet line of 0.34 to 0.37 V, was built and dropped, because an off switch rectifies
       the swing wherever its source sits and the ac run then saw the plates at 0.05 to 0.11 V
       while the running macro opened them at the line. The bank stays on VSS, and the trim bench
       counts the pumped level in f0_after_release from one unit's dc current over a cycle of
       the swing (within 1.1 mV of the long transients at 85 C). The worst f0 after a release is
       +0.797% at tt, 85 C and +0.824% at the crossing ff_hot_rc_high
       (doc/notes/bank-plate-pumping.md).
     - trim bench (row f0_after_release, plate_pumped_v and f0_pumped_shift_pct printed) at
       every corner and temperature
   * - F3
     - high
     - The drift note said that no resistor of the kit has a negative coefficient. res_xhigh_po's
       body has tc1 = -1.47e-3 in the kit's ngspice library, while the combined models of
       signoff's header drop it, so a sign-off simulation cannot show a compensation built on it.
     - The note, D4 and the pending row are corrected. One attempt was made at the 0.03%/C goal:
       an own check on the kit's library (make degeneration-drift) reads the Gm cell's drift at
       -0.095%/C with high_po alone and -0.024%/C with 45% of each degeneration branch in
       xhigh_po, with the chord ratio unmoved and a branch's mismatch sigma from 0.46% to 0.58%
       by the kit's Pelgrom coefficients. The split is not drawn, because xhigh_po is slow and can
       settle on a false operating point in the sign-off models that every bench uses, and the
       layout script does not draw urpm yet (doc/notes/f0-temperature-drift.md).
     - make degeneration-drift; trim bench (f0_drift_pct_per_c); signoff/pending row
       f0_temperature_drift
   * - F4
     - medium
     - Row dout_trim passed a code within one step of the ac search's, but one step is 1.4 to
       1.7% of f0 at low codes, and the check used one noise seed and tone phase for every code
       and judged one supply.
     - The model bench runs the bit-stream search eight times, each record with its own seed and
       tone phase, and row dout_trim holds the worst f0 error that the chosen codes leave over
       1.71 V, the corner's supply and 1.89 V within 1%. The vertex fit now spans three codes,
       because five drew it off the quietest code at ss (+0.997%). Every search chose the ac
       search's code: +0.41%, -0.65% and -0.41% at tt, ss and ff. At ss 8192 clocks a code hold
       1% and 4096 do not, which the datasheet states (doc/notes/dout-trim-f0-error.md).
     - model bench (row dout_trim) at every corner; scripts/dout_trim_records.py; test_dout_trim.py
   * - F5
     - high
     - sndr_agreement read +3.43, +4.37 and -5.80 dB at tt, ss and ff on 512 clocks, a sign
       that changes with the corner, and in the 200 kHz channel the noiseless model was about
       6.7 dB pessimistic at ss, with the ss compression fit (+2.3% of expansion at 0.5 V, from a
       dc sweep of one cell with its outputs held) as the first suspect.
     - The bench's own tone over 4096 clocks at ff read 32.12 dB on transistors against
       30.65 dB for the noiseless model in +/-1 MHz and 59.30 against 57.42 dB in the channel, so
       on a long record they agree within 2 dB. Over its eight 512-clock segments the transistors
       read 3.1 dB below the model on average, the bench's own segment being the model's best,
       with the transistors' extra noise 0.33 to 0.9 MHz from f0. Scratch runs of the same record
       with an ideal VH and with an ideal VDDD left that gap at -2.6 and -2.4 dB, so neither is
       its cause (doc/notes/ff-sndr-agreement.md).
       The model's Gm curve is now measured as the loop drives the cells, with the outputs
       swinging, the common-mode loop free, the input at its node's common mode and the ratio
       held past the data. The input common mode, not the output swing, moved the curve
       (doc/notes/model-compression.md). A ringing check then showed the transistors' f0 falling
       with amplitude faster than the model's, and driven runs traced it to the Gm cells' input
       pairs and outputs, whose capacitance grows by 2 to 3.4 fF over the swing. The model now
       carries each node's capacitance as a function of its swing, measured by the model bench,
       and its ringing f0 follows the transistors within 0.1% at every corner
       (doc/notes/model-swing-capacitance.md). Over 20 tone phases of 4096 clocks the noiseless
       model then reads 61.79, 59.03 and 64.15 dB in the channel at tt, ss and ff against
       62.45, 62.16 and 63.91 dB on transistors, so only ss keeps a gap (3.1 dB). With that model
       the bench's 512-clock sndr_agreement reads +0.90, +1.05 and -1.86 dB at tt, ss and ff in
       the clean-clone CI run, inside the 2 dB bound, with ff 0.14 dB from it.
     - modulator bench (row sndr_agreement); make channel at ss and ff with
       scripts/record_agreement.py; scripts/ringing_amplitude.py
   * - F6
     - low
     - No row guarded the DAC switches' saturation, the premise of D2.
     - The headroom bench sweeps each steering switch on, with its gate at VH and its drain at the
       0 dBFS node trough. The switches keep 193 to 219 mV over VDSAT at every corner and
       crossing, against 6.2 to 43.6 mV for the tightest device of the tree.
     - headroom bench (row headroom) at every corner; make crossings
   * - F7
     - correction
     - D2 credited the tone's image about f0 to the DAC's node-dependent charge, but it belongs to
       the one-bit fs/4 loop, and the datasheet stated neither the image nor the third
       harmonic's alias at f0 - 3d.
     - make channel was run on the design after the bank and DAC changes. The image reads
       -75.0 dBc at ss and -89.4 dBc at ff on transistors, under the channel's noise, and the
       third harmonic's alias -49.8 and -58.3 dBc. The datasheet states both with their runs, and
       that the alias falls inside the channel for a tone within 33 kHz of f0.
     - make channel (sweeps/channel.toml at ss and ff); datasheet, section In the channel
   * - G5
     - medium
     - The split-supply repair as first planned left each PD inverter a PMOS on VDDA with a
       VDDD-level gate: the resonator's XM1 and the Q cell's code inverters alone added about
       1.0 uA at the split, and QTRIM = 15 another 1.5 uA.
     - The resonator's PD inverter, its bank NOR's FTRIM inputs and the Q cell's code inverters are
       l = 0.5 devices, and the resonator is redrawn (DRC clean, LVS matched). The resonator alone
       in power-down at ff, 85 C, QTRIM = 15, FTRIM = 63 fell from 2051 nA to 0.81 nA on VDDA
       with VDDD low (doc/notes/resonator-split-supply-inputs.md).
     - pd bench with QTRIM = 15 at both splits; signoff/resonator.toml (DRC, LVS, trimmed f0)
   * - H1
     - low
     - The datasheet omitted holding PD high at power-up, and counted every CLK rise after PD
       falls, though the clock generator blocks one shortly after.
     - Both stated in the datasheet.
     - No bench, documents only.
   * - H2
     - medium
     - The kit's fet PCells draw npc 0.065 to 0.09 um about their poly contacts, under licon.15's
       0.1 um, in every fet cell of the resonator. The sign-off deck does not run licon.15, so
       signoff/resonator.toml passed.
     - layout/resonator.py widens each fet cell's npc to 0.1 um about every poly contact
       (doc/notes/npc-poly-contact.md).
     - tests/test_layout_rules.py (the kit's sky130A.lydrc, licon.15); signoff/resonator.toml
