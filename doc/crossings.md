# Crossings

Each block's shortest bench was run once at the two crossings of the specification's ranges that
the nominal corners leave out. `make crossings` runs them from `crossings/crossings.toml`, which CI
does not run. The resonator is simulated from its extraction, every other block from its SPICE
netlist. The figures below come from one `signoff run crossings/crossings.toml` of the design as
committed with 29 fixed capacitor units a node.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.71 V | -40 C | low |
| ff_hot_rc_high | ff | 1.71 V | 85 C | high |

| Row | Limit | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|
| f0_trimmed (trim) | within +/-1% | -0.30% (FTRIM 58) | -0.95% (FTRIM 6) |
| q_trimmed (trim) | at least 60 | 103.0 | 119.6 |
| q_ringing (trim) | at least 60 | 102.5 | 121.7 |
| loop_stability (loops) | at least 45 deg | 67.5 deg | 70.0 deg |
| bias_settling (wakeup) | at most 1.2 us | 0.62 us | 0.59 us |
| powerdown_current (pd) | at most 2 uA | 0.11 uA | 0.16 uA |
| chord_gm (gm_sweep) | at least 0.99 | 1.001 | 0.998 |
| headroom (headroom) | at least 0 mV | 49.9 mV | -20.7 mV, missed |
| dac_symbol_asymmetry (dac) | at most 0.1% | 0.0999% | 0.029% |
| symbol_third (symbol) | 0.5 to 1.5 | 0.56 | 0.42, missed |

## After the bank and DAC changes

The bank held on until clock 56, the DAC's switches held in saturation, the DAC cascodes' own bias
line and the swing rows at full scale changed the design after the run above. Only some benches
were run again at the crossings, each by `signoff sim crossings/crossings.toml BENCH --corner
NAME`:

| Row | Limit | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|
| f0_trimmed (trim, at 85 C) | within +/-1% | not run | +0.71% (FTRIM 5, QTRIM 7) |
| f0 after a release (trim) | within +/-1% | not run | +0.72% |
| q_trimmed and q_ringing (trim) | at least 60 | not run | 111.2 and 109.4 |
| headroom at the 0 dBFS swing (headroom) | at least 0 mV | 17.9 mV | 5.9 mV |
| dac_symbol_asymmetry with the swing (dac) | at most 0.1% | 0.106%, missed | 0.085% |

The headroom at ff_hot_rc_high is now limited by the Gm cells' own cascode on VBPC, and the DAC's
cascodes keep 36 mV. The DAC's balance moves with the capacitor corner and misses at
ss_cold_rc_low, which stands in `signoff/pending`. The other benches were not run again.

## Split supplies

VDDA and VDDD may differ by 0.18 V either way, so two more crossings run the fast corner at 85 C
with passives nominal and the supplies apart: ff_hot_vddd_low (VDDA 1.89 V, VDDD 1.71 V) and
ff_hot_vdda_low (VDDA 1.71 V, VDDD 1.89 V). The trim rows run only at the two crossings above,
because the split moves nothing that the trim search cannot see at its own supply range. The
figures come from `signoff sim` of each bench, with the resonator extracted:

| Row | Limit | ff_hot_vddd_low | ff_hot_vdda_low |
|---|---|---|---|
| powerdown_current (pd, QTRIM = 15) | at most 2 uA | 0.095 uA | 0.131 uA |
| pd_analog (pd, VDDA alone) | at most 0.5 uA | 0.0015 uA | 0.0009 uA |
| dac_symbol_asymmetry (dac) | at most 0.1% | 0.054% | 0.055% |
| Off switch leakage over its tail (dac) | | 0.039% | 0.009% |

The power-down figures were run as `signoff sim signoff/kaybandpass.toml pd --corner ff --at
vddd=1.71` and `--at vdd=1.71 --at vddd=1.89`, which differ from the crossings only in the
passives' corner (low there, nominal here). Before the first VDDA stage on every VDDD-level input
was given a long PMOS, the first case read 3.28 uA (doc/notes/split-supplies.md,
doc/notes/resonator-split-supply-inputs.md).

After the edge latch was re-balanced for VL taken from VDDA, the headroom bench also sweeps the
DAC's steering switches, and dac_symbol_asymmetry reads 0.121% at ss_cold_rc_low (0.106% before),
which stands in `signoff/pending`. At ff_hot_rc_high headroom reads 6.2 mV (the Gm cells'
cascode) with the switches at 193 mV, f0 after a release with the pumped bank plates counted reads
+0.824%, and symbol_third reads 0.41 (0.58 at ss_cold_rc_low), still from the mid trim codes.

## What failed and what was mended

The first run, with 35 fixed units a node, put f0 at ff_hot_rc_high 1.29% low even at FTRIM = 0,
because the drawn wiring adds about 14 units of fixed capacitance to each node and the codes in use
had slid to the bottom of the bank. Six units came off each node's fixed part, and the codes in use
now run from 6 at ff_hot_rc_high to 58 at ss_cold_rc_low.

The run above left three figures open at the crossings:

- headroom at ff_hot_rc_high: the DAC's PMOS cascodes left their saturation by 21 mV at the node
  peak. VBPC also sets the Gm cells' cascodes, which want it no higher, so the DAC's cascodes now
  have a gate line of their own (VBPD), and the crossing reads +5.9 mV.
- symbol_third at ff_hot_rc_high (0.42, and 0.56 at ss_cold_rc_low): the symbol bench holds
  FTRIM = 32 and QTRIM = 0, where f0 lies far from fs/4 at these crossings, so the third sample's
  ratio drifts from 1.
  The bench checks the loop's sign, and its first sample (symbol_first) reads 0.35 V and 0.38 V
  at the two crossings.
- f0_trimmed at ff_hot_rc_high and dac_symbol_asymmetry at ss_cold_rc_low are met with almost no
  margin (-0.95% against 1%, 0.0999% against 0.1%). The first comes from the bank's 1.5% step at low
  codes, the second from the DAC's edge balance, which is tuned at the nominal corners.
