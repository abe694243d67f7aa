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
Written by `scripts/results_table.py` from the `spec/values.csv` of `signoff run signoff/mahsplitgate.toml` and `signoff run signoff/pa_output.toml` on commit a68b1c8. In the column "from", extracted means a transistor run with the output stage from its extracted layout and the driver, bias and power-down from their schematics, model means the behavioural model of the model bench, and schematic means the lumped baluns alone.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| gain | sparam.s21_db | ≥ 16 | dB | 21.25 | 17 | 23.34 | 24.4 | extracted |
| op1db | sweep.op1db_dbm | ≥ 14 | dBm | 17.35 | 14.83 | 16.41 | 18.6 | extracted |
| pae_p1db | sweep.pae_p1db_pct | ≥ 18 | % | 25.37 | 18.64 | 25.42 | 29.23 | extracted |
| pae_p1db_typical | sweep.pae_p1db_pct | ≥ 25 | % | 25.37 |  |  |  | extracted |
| pae_backoff | sweep.pae_backoff_pct | ≥ 6 | % | 13.71 | 9.218 | 12.96 | 16.09 | extracted |
| pae_backoff_typical | sweep.pae_backoff_pct | ≥ 9 | % | 13.71 |  |  |  | extracted |
| segmentation_benefit | modes.pae_backoff_gain_pts | ≥ 2 | points | 2.198 |  |  |  | extracted |
| device_voltage | stress.vmax_v | ≤ 3.6 | V | 3.6 | 3.6 | 3.6 | 3.6 | extracted |
| stability | sparam.mu_min | ≥ 1 |  | 1.028 | 1.022 | 1.022 | 1.037 | extracted |
| quiescent_current | idle.iq_ma | ≤ 25 | mA | 12.95 to 14.02 (20 samples) |  |  |  | extracted |
| function_typical | tone.gain_db | ≥ 16 | dB | 21.72 |  |  |  | extracted |
| function | tone.gain_db | ≥ 16 | dB | 21.72 | 17.33 | 23.41 | 24.93 | extracted |
| model_agreement | model.p1db_error_db | ≤ 0.5 | dB | 0.0151 |  |  |  | model against extracted |
| input_match | sparam.s11_max_db | ≤ -10 (stretch) | dB | -8.923 | -8.486 | -8.007 | -8.858 | extracted |
| aclr | model.aclr_dbc | ≤ -30 (stretch) | dBc | -32.44 | -29.24 | -32.01 | -31.87 | model |
| drain_level | sweep.drain_drop_mv | ≤ 50 | mV | -0.0196 | 0.172 | 0.1302 | -0.3948 | extracted |
| idle_no_rf | idle.rf_residual_mv | ≤ 1 | mV | 4.993e-05 | 5.551e-13 | 1.443e-12 | 8.882e-13 | extracted |
| ringing_cm_segmented | kick.cm_ring_segmented | ≤ 0.1 |  | 0.009174 | 0.00742 | 0.008913 | 0.0106 | extracted |
| ringing_cm_all_ab | kick.cm_ring_all_ab | ≤ 0.1 |  | 0.009401 | 0.007465 | 0.0095 | 0.01113 | extracted |
| ringing_dm_segmented | kick.dm_ring_segmented | ≤ 0.1 |  | 9.641e-05 | 7.434e-05 | 9.346e-05 | 9.312e-05 | extracted |
| ringing_dm_all_ab | kick.dm_ring_all_ab | ≤ 0.1 |  | 7.32e-05 | 6.684e-05 | 7.022e-05 | 9.569e-05 | extracted |
| package_ringing_cm_segmented | package.cm_ring_segmented | ≤ 0.1 |  | 0.004123 | 0.004955 | 0.00425 | 0.005212 | extracted |
| package_ringing_cm_all_ab | package.cm_ring_all_ab | ≤ 0.1 |  | 0.003873 | 0.003799 | 0.004002 | 0.003901 | extracted |
| package_ringing_dm_segmented | package.dm_ring_segmented | ≤ 0.1 |  | 0.0002134 | 0.0002475 | 0.0001757 | 0.0001802 | extracted |
| package_ringing_dm_all_ab | package.dm_ring_all_ab | ≤ 0.1 |  | 0.0001314 | 0.0001594 | 0.000145 | 0.0001064 | extracted |
| package_idle_segmented | package.rf_residual_segmented_mv | ≤ 1 | mV | 0.004947 | 0.003176 | 0.005844 | 0.0009511 | extracted |
| package_idle_all_ab | package.rf_residual_all_ab_mv | ≤ 1 | mV | 0.005412 | 0.0004749 | 0.0001708 | 0.001068 | extracted |
| package_op1db_segmented | package.op1db_segmented_dbm | ≥ 14 | dBm | 16.24 | 14.3 | 15.25 | 17.3 | extracted |
| package_op1db_all_ab | package.op1db_all_ab_dbm | ≥ 14 | dBm | 12.84 | 10.35 | 12.56 | 14.86 | extracted |
| package_spur_segmented | package.spur_segmented_dbc | ≤ -40 | dBc | -82.81 | -85.22 | -80.19 | -80.02 | extracted |
| package_spur_all_ab | package.spur_all_ab_dbc | ≤ -40 | dBc | -75.04 | -82.3 | -80.1 | -84.62 | extracted |
| off_current | enable.off_current_ua | ≤ 10 | uA | 0.0008903 | 0.00187 | 0.000644 | 0.001228 | extracted |
| gates_off | enable.gate_off_mv | ≤ 10 | mV | 6.599e-06 | 2.306e-05 | 4.607e-09 | 6.567e-05 | extracted |
| iref_pin | enable.iref_headroom_v | ≥ 0 | V | 3.293 | 2.99 | 2.993 | 3.595 | extracted |
| enable_settling | enable.settle_ns | ≤ 1000 | ns | 430 | 496.6 | 524.6 | 365 | extracted |
| winding_q_input_primary | balun.winding_q_input_primary | ≥ 9.5 and ≤ 10.5 |  | 9.996 | 9.996 | 9.996 | 9.996 | schematic |
| winding_q_input_secondary | balun.winding_q_input_secondary | ≥ 9.5 and ≤ 10.5 |  | 10.01 | 10.01 | 10.01 | 10.01 | schematic |
| winding_q_interstage_primary | balun.winding_q_interstage_primary | ≥ 9.5 and ≤ 10.5 |  | 10 | 10 | 10 | 10 | schematic |
| winding_q_interstage_ab | balun.winding_q_interstage_ab | ≥ 9.5 and ≤ 10.5 |  | 9.994 | 9.994 | 9.994 | 9.994 | schematic |
| winding_q_interstage_c | balun.winding_q_interstage_c | ≥ 9.5 and ≤ 10.5 |  | 10 | 10 | 10 | 10 | schematic |
| winding_q_output_primary | balun.winding_q_output_primary | ≥ 9.5 and ≤ 10.5 |  | 9.992 | 9.992 | 9.992 | 9.992 | schematic |
| winding_q_output_secondary | balun.winding_q_output_secondary | ≥ 9.5 and ≤ 10.5 |  | 9.996 | 9.996 | 9.996 | 9.996 | schematic |
| balun_least_loss | balun.output_least_loss_db | ≥ 0.87 | dB | 1.149 | 1.149 | 1.149 | 1.149 | schematic |
| loop_margin_segmented | loop.pm_segmented_deg | ≥ 45 | degrees | 65.89 | 68.56 | 66.44 | 63.29 | extracted |
| loop_margin_all_ab | loop.pm_all_ab_deg | ≥ 45 | degrees | 82.13 | 83.24 | 82.39 | 80.73 | extracted |
| balance_ab | balance.ab_imbalance_pct | ≤ 3 | % | 0.02101 to 4.074 (20 samples) |  |  |  | extracted |
| balance_c | balance.c_imbalance_pct | ≤ 20 | % | 0.2785 to 15.07 (20 samples) |  |  |  | extracted |
| balance_gain | balance.gain_db | ≥ 20.3 | dB | 20.88 to 22.26 (20 samples) |  |  |  | extracted |
| device_voltage_signal | stress.vmax_signal_v | ≤ 3.45 | V | 3.37 | 3.49 | 3.408 | 3.475 | extracted |
| stability_band | sparam.mu_min_band | ≥ 1.05 |  | 1.095 | 1.11 | 1.074 | 1.086 | extracted |
| model_pae_backoff_typical | model.pae_backoff_segmented_pct | ≥ 9 | % | 13.71 |  |  |  | model |

The drawn output stage alone, between its baluns:

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| stage_op1db | stage.op1db_dbm | ≥ 14 | dBm | 17.05 | 15.04 |  | 18.3 | extracted |

The model bench's own figures, all from the model except the transistor amplifier's OP1dB, which comes from a staircase of the extracted amplifier in the same bench at tt:

| figure | meaning | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| model.op1db_dbm | OP1dB, segmented | dBm | 17.31 | 14.78 | 16.35 | 18.57 |
| model.gain_db | gain at -20 dBm, segmented | dB | 21.82 | 17.52 | 23.42 | 24.97 |
| model.pae_p1db_segmented_pct | PAE at OP1dB, segmented | % | 25.83 | 18.82 | 25.6 | 29.85 |
| model.pae_backoff_segmented_pct | PAE 6 dB under OP1dB, segmented | % | 13.71 | 9.205 | 12.87 | 16.01 |
| model.op1db_all_ab_dbm | OP1dB, all AB | dBm | 13.1 | 10.65 | 12.68 | 15.16 |
| model.pae_p1db_all_ab_pct | PAE at OP1dB, all AB | % | 15.64 | 10.66 | 15.87 | 20.55 |
| model.pae_backoff_all_ab_pct | PAE 6 dB under OP1dB, all AB | % | 4.873 | 3.225 | 5.014 | 6.698 |
| model.benefit_pts | segmented over all-AB PAE, 6 dB under the segmented OP1dB | points | 2.229 | 1.622 | 2.277 | 2.676 |
| model.aclr_dbc | ACLR, OFDM-like signal 6 dB under OP1dB | dBc | -32.44 | -29.24 | -32.01 | -31.87 |
| model.pae_ofdm_pct | PAE with that signal | % | 14.28 | 9.706 | 13.5 | 16.62 |
| model.noise_dbm_hz | output noise density, estimate from .noise | dBm/Hz | -146.7 | -149.8 | -145.5 | -144.5 |
| model.noise_channel_dbm | output noise in 10 MHz, estimate from .noise | dBm | -76.69 | -79.78 | -75.54 | -74.46 |
| model.noise_figure_db | noise figure, estimate from .noise | dB | 5.826 | 6.199 | 5.602 | 5.65 |
| model.poly_share_pct | share of the poly resistors in the output noise | % | 0.1893 | 0.1946 | 0.1265 | 0.1962 |
| model.amp_op1db_dbm | OP1dB of the transistor amplifier, same staircase | dBm | 17.33 |  |  |  |
| model.p1db_error_db | model OP1dB less the transistor amplifier's, magnitude | dB | 0.0151 |  |  |  |

Area of the drawn output stage: 52718 um2.
<!-- results table: end -->

The package bench prints more than its rows. From the same run:

| figure | meaning | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| package.gain_ref_segmented_db | gain at -20 dBm in the package, segmented | dB | 21.77 | 17.78 | 23.83 | 24.51 |
| package.pae_p1db_segmented_pct | PAE at the package's OP1dB, segmented | % | 23.48 | 18.37 | 23.65 | 26.46 |
| package.vdd_ripple_segmented_mv | 2.5 GHz on the VDD pin at compression, segmented | mV | 39.34 | 29.12 | 35.58 | 46.91 |
| package.vss_rf_bounce_segmented_mv | 2.5 GHz on the VSS_rf pin at compression, segmented | mV | 117.4 | 93.41 | 104.6 | 132.9 |

CI time: `.ci/run` on a clean clone of a68b1c8 with an empty HOME took
14 min 5 s on 8 cores, with 74 CPU minutes of user time, and ended with
SIGNOFF OPEN for `signoff/mahsplitgate.toml` and SIGNOFF PASS for
`signoff/pa_output.toml`. An earlier session measured 42 min 39 s for the
same script on a clean clone of 7aca420, whose benches have the same power
points and record lengths. That time did not come back on this machine.

Each bench reports the CPU time of its simulations (`cpu_s` in its run log),
and `make cpu-table` adds them up from the runs of the last `make check`:

<!-- cpu table: begin -->
Written by `scripts/cpu_table.py` from the run logs of `.ci/run` on a clean clone of a68b1c8 with an empty HOME, in CPU minutes. The run took 14 min 5 s on 8 cores, with 74 CPU minutes of user time in all.

| bench | tt | ss_hot | ss_cold | ff_cold | all corners |
|---|---|---|---|---|---|
| balance | 2.1 |  |  |  | 2.1 |
| balun | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| enable | 0.1 | 0.1 | 0.1 | 0.1 | 0.4 |
| idle | 7.9 | 0.4 | 0.4 | 0.4 | 9.1 |
| kick | 0.1 | 0.1 | 0.1 | 0.1 | 0.4 |
| loop | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |
| model | 2.0 | 1.6 | 1.4 | 1.6 | 6.7 |
| modes | 4.9 |  |  |  | 4.9 |
| package | 3.1 | 3.5 | 2.3 | 4.2 | 13.1 |
| sparam | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| stage | 2.3 | 2.2 |  | 2.3 | 6.8 |
| stress | 3.3 | 3.5 | 2.6 | 2.6 | 11.9 |
| sweep | 3.5 | 3.5 | 2.9 | 3.6 | 13.5 |
| tone | 0.1 | 0.1 | 0.1 | 0.1 | 0.5 |
| fault ab_replica_doubled (sparam) | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fault mode_select_swapped (model) | 2.0 |  |  |  | 2.0 |
| total | 31.6 | 15.2 | 9.9 | 15.0 | 71.7 |
<!-- cpu table: end -->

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
simulates. The merge raises each group's gate resistance, as the datasheet
says. The layout is described in `doc/layout.rst`.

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

The modes bench carries its row at tt alone, so CI runs it there. The other
corners run from a make target, whose figures go into the note on the
segmentation benefit:

```
make modes-corners   # the modes bench at ss_hot, ss_cold and ff_cold
make modes-record    # doc/notes/segmentation_benefit.rst from those runs and the last tt run
```

Both modes' S-parameters at every corner, as Touchstone files in
`build/touchstone/`:

```
make touchstone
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
