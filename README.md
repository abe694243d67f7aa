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
```

## Results

Each figure below names the run that made it. Rows the design does not meet
yet are listed, with their best figure, in `signoff/pending`.

<!-- results table: begin -->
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

## Contents

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the lumped baluns and the top level |
| `benches/` | ngspice testbenches, one a measurement |
| `src/mahsplitgate/` | measurement code: PAE, compression, settling, device voltages, mu |
| `tests/` | pytest cases with known answers; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `scripts/` | the results table of this page and the run of every configuration |
| `doc/` | datasheet, design review and design notes |

The datasheet is `doc/datasheet.rst`.
