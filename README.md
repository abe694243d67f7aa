# mahsplitgate

mahsplitgate is a 2.5 GHz differential power-amplifier stage in IHP SG13G2 for
the transmitter of an OFDM transceiver. It holds efficiency in output back-off
by segmented bias: each common-source device of the output stage is split into
a one-third segment biased class AB and a two-thirds segment biased class C,
under two stacked common-gate devices in isolated p-wells. A neutralized
class-AB cascode driver feeds the output stage through an interstage balun with
one secondary for each segment. Everything between the baluns is transistors,
resistors and capacitors of the PDK, simulated in ngspice.

```
            input balun        pa_driver          interstage balun          pa_output                   output balun
RFIN 50R ──┤ Q=10 ├── in_p/n ── CS + CG ── drv_p/n ──┤ Q=10 ├─┬─ ab_p/n ── AB 150u ─┐                   ┌─┤ Q=10 ├── RFOUT 50R
             tap vg_driver      neutralized          two      └─ c_p/n  ── C  300u ─┴── CG1 ── CG2 ── out_p/n   tap at VDD
                 ▲                                   secondaries, taps vg_ab, vg_c     (isolated p-wells)
                 └────────────── pa_bias (replica mirrors, MODE) ◄── pa_powerdown (EN) ◄── IREF 50 uA
                                 gb1, gb2, ring: threshold-tracking cascode references ──► pa_output
```

The IP has three ground pins: VSS_in for the input balun, VSS_drv for the
driver, bias and power-down, and VSS_out for the output side. Each needs its
own bond wire, because a shared ground wire closes a loop from the output back
to the input.

## Results

Each figure below names the run that made it. Rows the design does not meet
yet are listed, with their best figure, in `signoff/pending`.

<!-- results table: begin -->
Written by `scripts/results_table.py` from the `spec/values.csv` of `signoff run signoff/mahsplitgate.toml` and `signoff run signoff/pa_output.toml` on commit 055970b. In the first table the output stage is simulated from its extracted layout and the other blocks from their schematics. The column "from" is signoff's word for the run, which is schematic whenever one block of the run is.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| gain | sparam.s21_db | ≥ 16 | dB | 21.8 | 17.07 | 24.11 | 25.18 | schematic |
| op1db | sweep.op1db_dbm | ≥ 14 | dBm | 16.61 | 14.11 | 15.76 | 17.98 | schematic |
| pae_p1db | sweep.pae_p1db_pct | ≥ 18 | % | 24.46 | 16.96 | 24.38 | 28.94 | schematic |
| pae_p1db_typical | sweep.pae_p1db_pct | ≥ 25 | % | 24.46 |  |  |  | schematic |
| pae_backoff | sweep.pae_backoff_pct | ≥ 6 | % | 11.96 | 7.896 | 11.62 | 14.37 | schematic |
| pae_backoff_typical | sweep.pae_backoff_pct | ≥ 9 | % | 11.96 |  |  |  | schematic |
| segmentation_benefit | modes.pae_backoff_gain_pts | ≥ 2 | points | 2.013 |  |  |  | schematic |
| device_voltage | stress.vmax_v | ≤ 3.6 | V | 3.6 | 3.6 | 3.6 | 3.6 | schematic |
| stability | sparam.mu_min | ≥ 1 |  | 1.022 | 1.018 | 1.018 | 1.03 | schematic |
| quiescent_current | idle.iq_ma | ≤ 25 | mA | 13.21 to 13.99 (20 samples) |  |  |  | schematic |
| function_typical | tone.gain_db | ≥ 16 | dB | 22.82 |  |  |  | schematic |
| function | tone.gain_db | ≥ 16 | dB | 22.82 | 17.45 | 24.19 | 26.62 | schematic |
| model_agreement | model.p1db_error_db | ≤ 0.5 | dB |  |  |  |  | not run |
| input_match | sparam.s11_max_db | ≤ -10 (stretch) | dB | -9.165 | -7.963 | -7.438 | -9.698 | schematic |
| aclr | model.aclr_dbc | ≤ -30 (stretch) | dBc |  |  |  |  | not run |
| drain_level | sweep.drain_drop_mv | ≤ 50 | mV | 0.2217 | 0.2197 | 0.2077 | -0.02532 | schematic |
| idle_no_rf | idle.rf_residual_mv | ≤ 1 | mV | 1.332e-12 | 1.554e-12 | 1.11e-12 | 1.554e-12 | schematic |
| ringing_cm_segmented | kick.cm_ring_segmented | ≤ 0.1 |  | 0.01085 | 0.0135 | 0.01327 | 0.0102 | schematic |
| ringing_cm_all_ab | kick.cm_ring_all_ab | ≤ 0.1 |  | 0.01116 | 0.01347 | 0.01325 | 0.01091 | schematic |
| ringing_dm_segmented | kick.dm_ring_segmented | ≤ 0.1 |  | 7.647e-05 | 6.834e-05 | 9.312e-05 | 9.096e-05 | schematic |
| ringing_dm_all_ab | kick.dm_ring_all_ab | ≤ 0.1 |  | 9.386e-05 | 5.936e-05 | 6.658e-05 | 8.195e-05 | schematic |
| package_ringing_cm_segmented | package.cm_ring_segmented | ≤ 0.1 |  | 0.004714 | 0.005685 | 0.005947 | 0.004286 | schematic |
| package_ringing_cm_all_ab | package.cm_ring_all_ab | ≤ 0.1 |  | 0.003643 | 0.005626 | 0.005837 | 0.00379 | schematic |
| package_ringing_dm_segmented | package.dm_ring_segmented | ≤ 0.1 |  | 8.693e-05 | 9.11e-05 | 9.476e-05 | 7.463e-05 | schematic |
| package_ringing_dm_all_ab | package.dm_ring_all_ab | ≤ 0.1 |  | 8.164e-05 | 5.911e-05 | 6.332e-05 | 9.635e-05 | schematic |
| package_idle_segmented | package.rf_residual_segmented_mv | ≤ 1 | mV | 0.006663 | 0.04646 | 0.138 | 0.0005058 | schematic |
| package_idle_all_ab | package.rf_residual_all_ab_mv | ≤ 1 | mV | 0.005117 | 0.01745 | 0.01362 | 0.0005281 | schematic |
| package_spur_segmented | package.spur_segmented_dbc | ≤ -40 | dBc | -67.92 | -72.89 | -69.33 | -62.9 | schematic |
| package_spur_all_ab | package.spur_all_ab_dbc | ≤ -40 | dBc | -68.25 | -73.4 | -72.55 | -74.35 | schematic |
| off_current | enable.off_current_ua | ≤ 10 | uA | 0.0002524 | 0.001239 | 7.253e-05 | 0.0006425 | schematic |
| gates_off | enable.gate_off_mv | ≤ 10 | mV | 9.874e-06 | 2.99e-05 | 4.977e-09 | 9.766e-05 | schematic |
| iref_pin | enable.iref_headroom_v | ≥ 0 | V | 3.293 | 2.99 | 2.993 | 3.595 | schematic |
| enable_settling | enable.settle_ns | ≤ 1000 | ns | 472 | 540.8 | 566.3 | 405.4 | schematic |
| balun_loss | balun.output_loss_db | ≥ 0.8 | dB | 0.853 | 0.8841 | 0.8839 | 0.833 | configured |
| loop_margin_segmented | loop.pm_segmented_deg | ≥ 45 | degrees | 66.05 | 68.75 | 66.56 | 63.45 | schematic |
| loop_margin_all_ab | loop.pm_all_ab_deg | ≥ 45 | degrees | 82.19 | 83.35 | 82.43 | 80.77 | schematic |
| balance_ab | balance.ab_imbalance_pct | ≤ 3 | % | 0.1565 to 4.067 (20 samples) |  |  |  | schematic |
| balance_c | balance.c_imbalance_pct | ≤ 20 | % | 0.2991 to 19.19 (20 samples) |  |  |  | schematic |
| balance_gain | balance.gain_db | ≥ 20.3 | dB | 22.24 to 23.25 (20 samples) |  |  |  | schematic |

The drawn output stage alone, between its baluns:

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| stage_op1db | stage.op1db_dbm | ≥ 14 | dBm | 16.75 | 14.59 |  | 18.15 | layout |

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
