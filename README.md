# mahsplitgate

mahsplitgate is a 2.5 GHz differential power-amplifier stage in IHP SG13G2 for
the transmitter of an OFDM transceiver. It holds efficiency in output back-off
by segmented bias: each common-source device of the output stage is split into
a one-third segment biased class AB and a two-thirds segment biased class C,
under two stacked common-gate devices, the upper one in an isolated p-well. A neutralized
class-AB cascode driver feeds the output stage through an interstage balun with
one secondary for each segment. Everything between the baluns is transistors,
resistors and capacitors of the PDK, simulated in ngspice.

```
            input balun        pa_driver          interstage balun          pa_output                   output balun
RFIN 50R ──┤ Q=10 ├── in_p/n ── CS + CG ── drv_p/n ──┤ Q=10 ├─┬─ ab_p/n ── AB 220u ─┐                   ┌─┤ Q=10 ├── RFOUT 50R
             tap vg_driver      neutralized          two      └─ c_p/n  ── C  430u ─┴── CG1 ── CG2 ── out_p/n   tap at VDD
                 ▲                                   secondaries, taps vg_ab, vg_c   (CG2 in an isolated p-well)
                 └────────────── pa_bias (replica mirrors, MODE) ◄── pa_powerdown (EN) ◄── IREF 50 uA
                                 gb1, gb2, ring: threshold-tracking cascode references ──► pa_output
```

The IP has four ground pins: VSS_in for the input balun, VSS_drv for the
driver, its bias and power-down, VSS_out for the output stage and the bias of
its segments, and VSS_rf, which returns the load current from the output
balun's secondary beside RFOUT. Each needs its own bond wires, because a
shared ground wire closes a loop from the output back to the input.

## Results

Each figure below names the run that made it. Rows the design does not meet
yet are listed, with their best figure, in `signoff/pending`.

<!-- results table: begin -->
Written by `scripts/results_table.py` from the `spec/values.csv` of `signoff run signoff/mahsplitgate.toml` and `signoff run signoff/pa_output.toml` on commit 7aca420. In the column "from", extracted means a transistor run with the output stage from its extracted layout and the driver, bias and power-down from their schematics, model means the behavioural model of the model bench, and schematic means the lumped baluns alone.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| gain | sparam.s21_db | ≥ 16 | dB | 21.01 | 16.81 | 23.14 | 24.02 | extracted |
| op1db | sweep.op1db_dbm | ≥ 14 | dBm | 16.78 | 14.28 | 15.82 | 18.14 | extracted |
| pae_p1db | sweep.pae_p1db_pct | ≥ 18 | % | 26.42 | 19.02 | 26.23 | 30.82 | extracted |
| pae_p1db_typical | sweep.pae_p1db_pct | ≥ 25 | % | 26.42 |  |  |  | extracted |
| pae_backoff | sweep.pae_backoff_pct | ≥ 6 | % | 13.48 | 9.246 | 12.88 | 15.88 | extracted |
| pae_backoff_typical | sweep.pae_backoff_pct | ≥ 9 | % | 13.48 |  |  |  | extracted |
| segmentation_benefit | modes.pae_backoff_gain_pts | ≥ 2 | points | 1.549 |  |  |  | extracted |
| device_voltage | stress.vmax_v | ≤ 3.6 | V | 3.6 | 3.6 | 3.6 | 3.6 | extracted |
| stability | sparam.mu_min | ≥ 1 |  | 1.028 | 1.022 | 1.022 | 1.038 | extracted |
| quiescent_current | idle.iq_ma | ≤ 25 | mA | 10.87 to 11.52 (20 samples) |  |  |  | extracted |
| function_typical | tone.gain_db | ≥ 16 | dB | 22.2 |  |  |  | extracted |
| function | tone.gain_db | ≥ 16 | dB | 22.2 | 17.49 | 23.69 | 25.6 | extracted |
| model_agreement | model.p1db_error_db | ≤ 0.5 | dB | 0.1948 |  |  |  | model against extracted |
| input_match | sparam.s11_max_db | ≤ -10 (stretch) | dB | -8.744 | -8.265 | -7.785 | -8.713 | extracted |
| aclr | model.aclr_dbc | ≤ -30 (stretch) | dBc | -30.77 | -29.46 | -30.91 | -28.69 | model |
| drain_level | sweep.drain_drop_mv | ≤ 50 | mV | -0.06543 | 0.08432 | 0.1586 | -0.277 | extracted |
| idle_no_rf | idle.rf_residual_mv | ≤ 1 | mV | 4.993e-05 | 1.887e-12 | 1.776e-12 | 4.441e-13 | extracted |
| ringing_cm_segmented | kick.cm_ring_segmented | ≤ 0.1 |  | 0.009284 | 0.007398 | 0.008888 | 0.01074 | extracted |
| ringing_cm_all_ab | kick.cm_ring_all_ab | ≤ 0.1 |  | 0.009459 | 0.007477 | 0.009499 | 0.01114 | extracted |
| ringing_dm_segmented | kick.dm_ring_segmented | ≤ 0.1 |  | 9.062e-05 | 7.557e-05 | 9.77e-05 | 9.521e-05 | extracted |
| ringing_dm_all_ab | kick.dm_ring_all_ab | ≤ 0.1 |  | 6.606e-05 | 7.227e-05 | 7.271e-05 | 9.675e-05 | extracted |
| package_ringing_cm_segmented | package.cm_ring_segmented | ≤ 0.1 |  |  |  |  |  | not run |
| package_ringing_cm_all_ab | package.cm_ring_all_ab | ≤ 0.1 |  |  |  |  |  | not run |
| package_ringing_dm_segmented | package.dm_ring_segmented | ≤ 0.1 |  |  |  |  |  | not run |
| package_ringing_dm_all_ab | package.dm_ring_all_ab | ≤ 0.1 |  |  |  |  |  | not run |
| package_idle_segmented | package.rf_residual_segmented_mv | ≤ 1 | mV |  |  |  |  | not run |
| package_idle_all_ab | package.rf_residual_all_ab_mv | ≤ 1 | mV |  |  |  |  | not run |
| package_op1db_segmented | package.op1db_segmented_dbm | ≥ 14 | dBm |  |  |  |  | not run |
| package_op1db_all_ab | package.op1db_all_ab_dbm | ≥ 14 | dBm |  |  |  |  | not run |
| package_spur_segmented | package.spur_segmented_dbc | ≤ -40 | dBc |  |  |  |  | not run |
| package_spur_all_ab | package.spur_all_ab_dbc | ≤ -40 | dBc |  |  |  |  | not run |
| off_current | enable.off_current_ua | ≤ 10 | uA | 0.0008626 | 0.001643 | 0.0006439 | 0.001234 | extracted |
| gates_off | enable.gate_off_mv | ≤ 10 | mV | 6.599e-06 | 2.306e-05 | 4.602e-09 | 6.567e-05 | extracted |
| iref_pin | enable.iref_headroom_v | ≥ 0 | V | 3.293 | 2.99 | 2.993 | 3.595 | extracted |
| enable_settling | enable.settle_ns | ≤ 1000 | ns | 430.8 | 497.4 | 525.2 | 365.7 | extracted |
| winding_q_input_primary | balun.winding_q_input_primary | ≥ 9.5 and ≤ 10.5 |  | 9.996 | 9.996 | 9.996 | 9.996 | schematic |
| winding_q_input_secondary | balun.winding_q_input_secondary | ≥ 9.5 and ≤ 10.5 |  | 10.01 | 10.01 | 10.01 | 10.01 | schematic |
| winding_q_interstage_primary | balun.winding_q_interstage_primary | ≥ 9.5 and ≤ 10.5 |  | 10 | 10 | 10 | 10 | schematic |
| winding_q_interstage_ab | balun.winding_q_interstage_ab | ≥ 9.5 and ≤ 10.5 |  | 9.994 | 9.994 | 9.994 | 9.994 | schematic |
| winding_q_interstage_c | balun.winding_q_interstage_c | ≥ 9.5 and ≤ 10.5 |  | 10 | 10 | 10 | 10 | schematic |
| winding_q_output_primary | balun.winding_q_output_primary | ≥ 9.5 and ≤ 10.5 |  | 9.992 | 9.992 | 9.992 | 9.992 | schematic |
| winding_q_output_secondary | balun.winding_q_output_secondary | ≥ 9.5 and ≤ 10.5 |  | 9.996 | 9.996 | 9.996 | 9.996 | schematic |
| balun_least_loss | balun.output_least_loss_db | ≥ 0.87 | dB | 1.149 | 1.149 | 1.149 | 1.149 | schematic |
| loop_margin_segmented | loop.pm_segmented_deg | ≥ 45 | degrees | 66.1 | 68.71 | 66.6 | 63.55 | extracted |
| loop_margin_all_ab | loop.pm_all_ab_deg | ≥ 45 | degrees | 82.13 | 83.24 | 82.39 | 80.73 | extracted |
| balance_ab | balance.ab_imbalance_pct | ≤ 3 | % | 0.3012 to 4.874 (20 samples) |  |  |  | extracted |
| balance_c | balance.c_imbalance_pct | ≤ 20 | % | 0.0468 to 11.33 (20 samples) |  |  |  | extracted |
| balance_gain | balance.gain_db | ≥ 20.3 | dB | 21.68 to 22.72 (20 samples) |  |  |  | extracted |
| device_voltage_signal | stress.vmax_signal_v | ≤ 3.45 | V | 3.557 | 3.577 | 3.258 | 3.43 | extracted |
| stability_band | sparam.mu_min_band | ≥ 1.05 |  | 1.082 | 1.092 | 1.067 | 1.075 | extracted |
| model_pae_backoff_typical | model.pae_backoff_segmented_pct | ≥ 9 | % | 13.67 |  |  |  | model |

The drawn output stage alone, between its baluns:

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| stage_op1db | stage.op1db_dbm | ≥ 14 | dBm | 16.65 | 14.47 |  | 18.03 | extracted |

The model bench's own figures, all from the model except the transistor amplifier's OP1dB, which comes from a staircase of the extracted amplifier in the same bench at tt:

| figure | meaning | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| model.op1db_dbm | OP1dB, segmented | dBm | 16.96 | 14.34 | 15.98 | 18.34 |
| model.gain_db | gain at -20 dBm, segmented | dB | 22.06 | 17.43 | 23.51 | 25.44 |
| model.pae_p1db_segmented_pct | PAE at OP1dB, segmented | % | 26.55 | 18.88 | 26.28 | 31.05 |
| model.pae_backoff_segmented_pct | PAE 6 dB under OP1dB, segmented | % | 13.67 | 9.21 | 12.89 | 15.97 |
| model.op1db_all_ab_dbm | OP1dB, all AB | dBm | 14.45 | 10.73 | 13.86 | 16.7 |
| model.pae_p1db_all_ab_pct | PAE at OP1dB, all AB | % | 20.6 | 12.13 | 20.5 | 26.68 |
| model.pae_backoff_all_ab_pct | PAE 6 dB under OP1dB, all AB | % | 7.881 | 4.135 | 7.876 | 10.84 |
| model.benefit_pts | segmented over all-AB PAE, 6 dB under the segmented OP1dB | points | 1.329 | 0.9654 | 1.368 | 1.535 |
| model.aclr_dbc | ACLR, OFDM-like signal 6 dB under OP1dB | dBc | -30.77 | -29.46 | -30.91 | -28.69 |
| model.pae_ofdm_pct | PAE with that signal | % | 14.45 | 9.771 | 13.7 | 16.93 |
| model.noise_dbm_hz | output noise density, estimate from .noise | dBm/Hz | -147 | -150.1 | -145.8 | -144.9 |
| model.noise_channel_dbm | output noise in 10 MHz, estimate from .noise | dBm | -77.05 | -80.13 | -75.79 | -74.94 |
| model.noise_figure_db | noise figure, estimate from .noise | dB | 5.686 | 5.998 | 5.495 | 5.547 |
| model.poly_share_pct | share of the poly resistors in the output noise | % | 0.1217 | 0.1251 | 0.08006 | 0.1274 |
| model.amp_op1db_dbm | OP1dB of the transistor amplifier, same staircase | dBm | 16.76 |  |  |  |
| model.p1db_error_db | model OP1dB less the transistor amplifier's, magnitude | dB | 0.1948 |  |  |  |

Area of the drawn output stage: 43040 um2.
<!-- results table: end -->

The package bench's rows are blank above because that run stopped at ss_hot
(a time step too small during a tone at -8 dBm). Its tones now integrate with
trap at a 3.0 V supply and with gear above it (doc/notes/package_timestep.rst),
and the figures of that bench, from `signoff sim signoff/mahsplitgate.toml package --corner tt,ss_hot,ss_cold,ff_cold` with the bench of the commit that writes this table, are:

| figure | meaning | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| package.op1db_segmented_dbm | OP1dB in the package, segmented | dBm | 16.1 | 14.04 | 15.16 | 17.19 |
| package.op1db_all_ab_dbm | OP1dB in the package, all AB | dBm | 14.19 | 10.66 | 13.61 | 16.23 |
| package.pae_p1db_segmented_pct | PAE at that OP1dB, segmented | % | 25.23 | 19.41 | 25.64 | 28.31 |
| package.spur_segmented_dbc | strongest spur, segmented | dBc | -83.48 | -86.6 | -84.94 | -83.04 |
| package.spur_all_ab_dbc | strongest spur, all AB | dBc | -71.3 | -83.65 | -79.14 | -80.82 |
| package.cm_ring_segmented | common-mode ringing, segmented |  | 0.004138 | 0.005356 | 0.005771 | 0.005446 |
| package.cm_ring_all_ab | common-mode ringing, all AB |  | 0.003911 | 0.005299 | 0.005649 | 0.003908 |
| package.dm_ring_segmented | differential ringing, segmented |  | 0.0002269 | 0.0002529 | 0.0002173 | 0.0001964 |
| package.dm_ring_all_ab | differential ringing, all AB |  | 0.000133 | 0.0001612 | 0.0001266 | 0.0001143 |
| package.rf_residual_segmented_mv | RF left after the ramp, segmented | mV | 0.004352 | 0.002947 | 0.005581 | 0.0008088 |
| package.rf_residual_all_ab_mv | RF left after the ramp, all AB | mV | 0.004607 | 0.0003763 | 0.0001706 | 0.0008779 |
| package.vdd_ripple_segmented_mv | 2.5 GHz on the VDD pin at compression, segmented | mV | 38.89 | 28.16 | 35.25 | 47.05 |

CI time: `.ci/run` on a clean clone of 7aca420 with an empty HOME took
42 min 39 s on 8 cores, with a fresh-clone `make sweep` running beside it for
its first 13 minutes. That is over the 30 minutes that CI aims at. The sweep,
modes, stress and package benches each run one 60 ns transient a power point
at every corner, and the modes bench at tt alone takes about 20 minutes.

## Getting started

The machine needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and the
`signoff` command, which is the project's sign-off tool. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

Two commands do all of the set-up on a fresh machine:

```
make sweep      # power sweep at typical, prints OP1dB and PAE
make check      # pytest, then signoff run on every configuration, then signoff/pending
```

`make check` is the test command that CI runs (`.ci/run`). While working on one
block, run one bench at one corner:

```
make bench BENCH=sparam CORNER=ss_hot
```

The output stage is drawn from its schematic's sizes, and the GDS is never
committed. `make gds` writes `build/gds/pa_output.gds`, and `make extract`
writes its extracted netlist, checks it for floating wells and merges its
parallel fingers into one device each, which is the netlist that every bench
simulates. The layout is described in `doc/layout.rst`.

The behavioural model cascades AM-AM and AM-PM tables of the driver and the
output stage, which the `model` bench simulates at each corner, with the
baluns' voltage ratios. At tt the same bench sweeps the whole amplifier and
compares the two compression points. Outside CI, the model runs at every
corner and records its back-off sweeps and a longer OFDM record:

```
make model-corners   # the model bench at tt, ss_hot, ss_cold and ff_cold
make model-record    # doc/model_corners.rst from those tables
make plots           # the datasheet's curves from the last sign-off run
```

The crossed corners (sf and fs at 3.3 V and 27 C, ss at 3.6 V and -20 C, ff at
3.0 V and 85 C) run outside CI:

```
make crossed    # tone, sparam, idle and stress at the crossed corners, then doc/crossed_corners.rst
```

## Contents

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the lumped baluns and the top level |
| `benches/` | ngspice testbenches, one a measurement |
| `src/mahsplitgate/` | measurement code (PAE, compression, settling, device voltages, mu) and the behavioural model with its bench, OFDM-like signal and stepped drive |
| `tests/` | pytest cases with known answers; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits, the pending list and, in `signoff/crossed/`, the crossed corners |
| `layout/` | the layout script of the output stage and the script of its picture |
| `scripts/` | the results table of this page, the datasheet's curves, the model's corner page, the crossed-corner table, the run of every configuration, the floating-well check and the finger merge |
| `doc/` | datasheet, design review and design notes |

The datasheet is `doc/datasheet.rst`.
