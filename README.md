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
Written by `scripts/results_table.py` from the `spec/values.csv` of `signoff run signoff/mahsplitgate.toml` on commit 81f6cdb. "schematic" marks figures simulated on the schematic netlists.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| gain | sparam.s21_db | ≥ 16 | dB | 22.8 | 19.02 | 25.26 | 25.87 | schematic |
| op1db | sweep.op1db_dbm | ≥ 14 | dBm | 16.18 | 12.41 | 14.27 | 17.67 | schematic |
| pae_p1db | sweep.pae_p1db_pct | ≥ 18 | % | 23.9 | 14.94 | 22.15 | 27.11 | schematic |
| pae_p1db_typical | sweep.pae_p1db_pct | ≥ 25 | % | 23.9 |  |  |  | schematic |
| pae_backoff | sweep.pae_backoff_pct | ≥ 6 | % | 11.01 | 6.133 | 9.165 | 13.11 | schematic |
| pae_backoff_typical | sweep.pae_backoff_pct | ≥ 9 | % | 11.01 |  |  |  | schematic |
| segmentation_benefit | modes.pae_backoff_gain_pts | ≥ 2 | points | 2.448 |  |  |  | schematic |
| device_voltage | stress.vmax_v | ≤ 3.6 | V | 3.6 | 3.6 | 3.6 | 3.6 | schematic |
| stability | sparam.mu_min | ≥ 1 |  | 1.028 | 1.022 | 1.022 | 1.039 | schematic |
| quiescent_current | idle.iq_ma | ≤ 25 | mA | 15.61 to 16.48 (20 samples) |  |  |  | schematic |
| function_typical | tone.gain_db | ≥ 16 | dB | 24.22 |  |  |  | schematic |
| function | tone.gain_db | ≥ 16 | dB | 24.22 | 20.05 | 26.46 | 27.43 | schematic |
| model_agreement | model.p1db_error_db | ≤ 0.5 | dB |  |  |  |  | not run |
| input_match | sparam.s11_max_db | ≤ -10 (stretch) | dB | -8.275 | -7.62 | -7.21 | -8.385 | schematic |
| aclr | model.aclr_dbc | ≤ -30 (stretch) | dBc |  |  |  |  | not run |
| drain_level | sweep.drain_drop_mv | ≤ 50 | mV | 0.1436 | 0.1404 | 0.1534 | 0.02413 | schematic |
| idle_no_rf | idle.rf_residual_mv | ≤ 1 | mV | 4.441e-13 | 6.661e-13 | 5.551e-13 | 4.441e-13 | schematic |
| ringing_cm_segmented | kick.cm_ring_segmented | ≤ 0.1 |  | 0.03222 | 0.02855 | 0.02974 | 0.03277 | schematic |
| ringing_cm_all_ab | kick.cm_ring_all_ab | ≤ 0.1 |  | 0.0312 | 0.02747 | 0.02868 | 0.03166 | schematic |
| ringing_dm_segmented | kick.dm_ring_segmented | ≤ 0.1 |  | 1.686e-06 | 3.708e-06 | 5.772e-06 | 4.561e-07 | schematic |
| ringing_dm_all_ab | kick.dm_ring_all_ab | ≤ 0.1 |  | 4.942e-07 | 8.022e-07 | 6.739e-07 | 2.348e-07 | schematic |
| off_current | enable.off_current_ua | ≤ 10 | uA | 0.0002552 | 0.001219 | 7.257e-05 | 0.0007357 | schematic |
| gates_off | enable.gate_off_mv | ≤ 10 | mV | 1.084e-05 | 3.279e-05 | 5.247e-09 | 0.0001072 | schematic |
| iref_pin | enable.iref_headroom_v | ≥ 0 | V | 3.293 | 2.99 | 2.993 | 3.595 | schematic |
| enable_settling | enable.settle_ns | ≤ 1000 | ns | 339.8 | 391.6 | 390.7 | 292.4 | schematic |
| balun_loss | balun.output_loss_db | ≥ 0.8 | dB | 0.8988 | 0.9248 | 0.9247 | 0.8837 | configured |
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
| `src/mahsplitgate/` | measurement code: PAE, compression, settling, device voltages, mu |
| `tests/` | pytest cases with known answers; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits, the pending list and, in `signoff/crossed/`, the crossed corners |
| `layout/` | the layout script of the output stage and the script of its picture |
| `scripts/` | the results table of this page, the crossed-corner table, the run of every configuration, the floating-well check and the finger merge |
| `doc/` | datasheet, design review and design notes |

The datasheet is `doc/datasheet.rst`.
