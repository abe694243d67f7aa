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
RFIN 50R ──┤ Q=10 ├── in_p/n ── CS + CG ── drv_p/n ──┤ Q=10 ├─┬─ ab_p/n ── AB 150u ─┐                   ┌─┤ Q=10 ├── RFOUT 50R
             tap vg_driver      neutralized          two      └─ c_p/n  ── C  300u ─┴── CG1 ── CG2 ── out_p/n   tap at VDD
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
Written by `scripts/results_table.py` from the `spec/values.csv` of `signoff run signoff/mahsplitgate.toml` and `signoff run signoff/pa_output.toml` on commit c1e7ec6. In the column "from", extracted means a transistor run with the output stage from its extracted layout and the driver, bias and power-down from their schematics, model means the behavioural model of the model bench, and schematic means the lumped baluns alone.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| gain | sparam.s21_db | ≥ 16 | dB | 21.8 | 17.07 | 24.11 | 25.18 | extracted |
| op1db | sweep.op1db_dbm | ≥ 14 | dBm | 16.7 | 14.23 | 15.86 | 18.04 | extracted |
| pae_p1db | sweep.pae_p1db_pct | ≥ 18 | % | 24.82 | 17.31 | 24.81 | 29.33 | extracted |
| pae_p1db_typical | sweep.pae_p1db_pct | ≥ 25 | % | 24.82 |  |  |  | extracted |
| pae_backoff | sweep.pae_backoff_pct | ≥ 6 | % | 12.21 | 8.098 | 11.87 | 14.63 | extracted |
| pae_backoff_typical | sweep.pae_backoff_pct | ≥ 9 | % | 12.21 |  |  |  | extracted |
| segmentation_benefit | modes.pae_backoff_gain_pts | ≥ 2 | points | 2.078 |  |  |  | extracted |
| device_voltage | stress.vmax_v | ≤ 3.6 | V | 3.6 | 3.6 | 3.6 | 3.6 | extracted |
| stability | sparam.mu_min | ≥ 1 |  | 1.022 | 1.018 | 1.018 | 1.03 | extracted |
| quiescent_current | idle.iq_ma | ≤ 25 | mA | 13.21 to 13.99 (20 samples) |  |  |  | extracted |
| function_typical | tone.gain_db | ≥ 16 | dB | 22.91 |  |  |  | extracted |
| function | tone.gain_db | ≥ 16 | dB | 22.91 | 17.48 | 24.3 | 26.76 | extracted |
| model_agreement | model.p1db_error_db | ≤ 0.5 | dB | 0.2053 |  |  |  | model against extracted |
| input_match | sparam.s11_max_db | ≤ -10 (stretch) | dB | -9.165 | -7.963 | -7.438 | -9.698 | extracted |
| aclr | model.aclr_dbc | ≤ -30 (stretch) | dBc | -28.77 | -26.23 | -27.76 | -29.74 | model |
| drain_level | sweep.drain_drop_mv | ≤ 50 | mV | 0.2062 | 0.2072 | 0.2234 | -0.09476 | extracted |
| idle_no_rf | idle.rf_residual_mv | ≤ 1 | mV | 1.221e-12 | 4.441e-13 | 2.442e-12 | 8.882e-13 | extracted |
| ringing_cm_segmented | kick.cm_ring_segmented | ≤ 0.1 |  | 0.01077 | 0.01349 | 0.01324 | 0.01015 | extracted |
| ringing_cm_all_ab | kick.cm_ring_all_ab | ≤ 0.1 |  | 0.01124 | 0.0135 | 0.01325 | 0.01096 | extracted |
| ringing_dm_segmented | kick.dm_ring_segmented | ≤ 0.1 |  | 9.29e-05 | 6.854e-05 | 9.25e-05 | 9.453e-05 | extracted |
| ringing_dm_all_ab | kick.dm_ring_all_ab | ≤ 0.1 |  | 9.16e-05 | 9.226e-05 | 7.957e-05 | 7.754e-05 | extracted |
| package_ringing_cm_segmented | package.cm_ring_segmented | ≤ 0.1 |  | 0.004734 | 0.005695 | 0.005953 | 0.004286 | extracted |
| package_ringing_cm_all_ab | package.cm_ring_all_ab | ≤ 0.1 |  | 0.003653 | 0.005641 | 0.005842 | 0.003788 | extracted |
| package_ringing_dm_segmented | package.dm_ring_segmented | ≤ 0.1 |  | 8.709e-05 | 8.858e-05 | 9.466e-05 | 7.607e-05 | extracted |
| package_ringing_dm_all_ab | package.dm_ring_all_ab | ≤ 0.1 |  | 8.404e-05 | 8.91e-05 | 7.083e-05 | 9.656e-05 | extracted |
| package_idle_segmented | package.rf_residual_segmented_mv | ≤ 1 | mV | 0.006651 | 0.04646 | 0.1389 | 0.000514 | extracted |
| package_idle_all_ab | package.rf_residual_all_ab_mv | ≤ 1 | mV | 0.005129 | 0.01748 | 0.01363 | 0.0005251 | extracted |
| package_spur_segmented | package.spur_segmented_dbc | ≤ -40 | dBc | -72.78 | -80.03 | -65.08 | -62.31 | extracted |
| package_spur_all_ab | package.spur_all_ab_dbc | ≤ -40 | dBc | -66.93 | -74.37 | -70.38 | -76.95 | extracted |
| off_current | enable.off_current_ua | ≤ 10 | uA | 0.0002524 | 0.001239 | 7.254e-05 | 0.0006425 | extracted |
| gates_off | enable.gate_off_mv | ≤ 10 | mV | 9.874e-06 | 2.99e-05 | 4.973e-09 | 9.766e-05 | extracted |
| iref_pin | enable.iref_headroom_v | ≥ 0 | V | 3.293 | 2.99 | 2.993 | 3.595 | extracted |
| enable_settling | enable.settle_ns | ≤ 1000 | ns | 472.1 | 540.7 | 566.2 | 405.4 | extracted |
| balun_loss | balun.output_loss_db | ≥ 0.8 | dB | 0.853 | 0.8841 | 0.8839 | 0.833 | schematic |
| loop_margin_segmented | loop.pm_segmented_deg | ≥ 45 | degrees | 66.05 | 68.75 | 66.56 | 63.45 | extracted |
| loop_margin_all_ab | loop.pm_all_ab_deg | ≥ 45 | degrees | 82.19 | 83.35 | 82.43 | 80.77 | extracted |
| balance_ab | balance.ab_imbalance_pct | ≤ 3 | % | 0.1565 to 4.067 (20 samples) |  |  |  | extracted |
| balance_c | balance.c_imbalance_pct | ≤ 20 | % | 0.2993 to 19.19 (20 samples) |  |  |  | extracted |
| balance_gain | balance.gain_db | ≥ 20.3 | dB | 22.33 to 23.35 (20 samples) |  |  |  | extracted |
| model_pae_backoff_typical | model.pae_backoff_segmented_pct | ≥ 9 | % | 12.31 |  |  |  | model |

The drawn output stage alone, between its baluns:

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| stage_op1db | stage.op1db_dbm | ≥ 14 | dBm | 16.75 | 14.62 |  | 18.16 | extracted |

The model bench's own figures, all from the model except the transistor amplifier's OP1dB, which comes from a staircase of the extracted amplifier in the same bench at tt:

| figure | meaning | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| model.op1db_dbm | OP1dB, segmented | dBm | 16.84 | 14.23 | 15.99 | 18.2 |
| model.gain_db | gain at -20 dBm, segmented | dB | 22.75 | 17.47 | 24.09 | 26.57 |
| model.pae_p1db_segmented_pct | PAE at OP1dB, segmented | % | 24.79 | 17.04 | 24.74 | 29.44 |
| model.pae_backoff_segmented_pct | PAE 6 dB under OP1dB, segmented | % | 12.31 | 7.979 | 11.86 | 14.73 |
| model.op1db_all_ab_dbm | OP1dB, all AB | dBm | 13.54 | 10.17 | 12.69 | 15.82 |
| model.pae_p1db_all_ab_pct | PAE at OP1dB, all AB | % | 16.5 | 9.491 | 15.74 | 22.52 |
| model.pae_backoff_all_ab_pct | PAE 6 dB under OP1dB, all AB | % | 5.334 | 2.864 | 5.004 | 7.731 |
| model.benefit_pts | segmented over all-AB PAE, 6 dB under the segmented OP1dB | points | 1.917 | 1.339 | 2.023 | 2.306 |
| model.aclr_dbc | ACLR, OFDM-like signal 6 dB under OP1dB | dBc | -28.77 | -26.23 | -27.76 | -29.74 |
| model.pae_ofdm_pct | PAE with that signal | % | 12.95 | 8.424 | 12.5 | 15.48 |
| model.noise_dbm_hz | output noise density, estimate from .noise | dBm/Hz | -146.9 | -150.5 | -145.5 | -144.5 |
| model.noise_channel_dbm | output noise in 10 MHz, estimate from .noise | dBm | -76.94 | -80.49 | -75.54 | -74.49 |
| model.noise_figure_db | noise figure, estimate from .noise | dB | 4.947 | 5.314 | 4.706 | 4.801 |
| model.poly_share_pct | share of the poly resistors in the output noise | % | 0.171 | 0.182 | 0.1107 | 0.1767 |
| model.amp_op1db_dbm | OP1dB of the transistor amplifier, same staircase | dBm | 16.64 |  |  |  |
| model.p1db_error_db | model OP1dB less the transistor amplifier's, magnitude | dB | 0.2053 |  |  |  |

Area of the drawn output stage: 43040 um2.
<!-- results table: end -->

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
