# melrect

melrect is a 915 MHz RF energy-harvesting front end for a batteryless microcontroller, in
SKY130 (sky130A), at transistor level. A full-wave CMOS bridge rectifier with a bulk-biasing
control circuit (BBCC) charges the storage rail VSTORE from a floating 50 ohm antenna through
the board's L-match; a shunt clamp keeps VSTORE below 1.95 V, a nanoamp reference gives VREF,
and a power-good detector releases the MCU (PG) once VSTORE has crossed 1.10 V. Its headline
figure is the power conversion efficiency (PCE) at -5 dBm.

This is milestone 1 of the melrect specification: the whole chain working at typical, every
block as first-cut transistors, a bench for every row. Corners are simulated by `signoff run`
and their misses are listed in `signoff/pending`; the core's layout, the Verilog-A model and
the datasheet are later milestones.

## Block diagram

```
 board                          |  melrect (SKY130)
                                |
 antenna ~50 ohm -[41 nH]-+-- RFP -[1.8 pF]- A -+                   +------------ VSTORE
 (floating)               |                     |  bridge + BBCC    |       |        |
                       [0.2 pF]                 |  (rect_core)  ----+     clamp  CL 40 pF
                          |                     |  NB, PB wells     |       |
         -------[41 nH]---+-- RFN -[1.8 pF]- C -+                   |  nano_ref --VREF,VBP,RDY--+
                                |                                   |                          |
 GND ---------------------------+-- GND (substrate) ----------------+------------------ pg_det --> PG
```

| Block | File | What it does |
|---|---|---|
| rect_core | spice/rect_core.spice | nfet/pfet lvt bridge (W 100 um each); every gate driven from the other leg through 0.8 pF with a rail-referred bias, so each device conducts only near its crest; four BBCC switches on the same gates hold NB at the lowest and PB at the highest node; 1.8 pF DC blocks |
| clamp | spice/clamp.spice | two diode-connected lvt nfets over a switched foot; the foot's comparator holds the knee at 1.60 V against VREF (tap 10/26, ratio-set hysteresis), a slope detector kicks the foot on for a power step, and the foot conducts until RDY |
| nano_ref | spice/nano_ref.spice | weak-inversion beta multiplier; VREF 0.59 V from a pnp Vbe share plus a PTAT current; VBP for the comparators; RDY once the loop's current is within a few % of its working point |
| pg_det | spice/pg_det.spice | res_xhigh_po divider (16/30, 16/27 with PG high), filtered; two-stage comparator held low until RDY; output NAND with RDY |
| top | spice/melrect.spice | the four leaves, CL, the deep n-well junctions |
| board match | spice/match.spice | L-match tuned once at tt to 4.5 kohm, inductors of Q = 30 |

## Table of results

(Filled in from the CI run of this commit; see the closing lines of `.ci/run`.)

## Tools the project needs

- **signoff** (installed on the machine, `signoff help`): the project's sign-off. `signoff run
  signoff/melrect.toml` runs every row of the specification at every corner and ends with one
  line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every miss is on
  `signoff/pending`, which is not a sign-off.
- ngspice 45, the sky130A kit under `$PDK_ROOT`, make, and Python 3 with numpy, matplotlib,
  spicelib and pytest (`requirements.txt`; `.ci/run` makes `build/venv`).

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: pytest (extractors), then `signoff run signoff/melrect.toml` |
| `make sim` | the main job: the chain and the RF benches at tt, then the results table |
| `make tables` | gm/ID, current-density, fT and Vth tables into build/gmid |
| `make match-table` | the board match's tuning sweep, into docs/match_sweep.md |
| `signoff sim signoff/melrect.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` installs what the project uses, prints `signoff/pending` and runs `make test`.

## Repository

```
spice/   rect_core clamp nano_ref pg_det (leaf cells), melrect (top), match (board)
tb/      one deck a bench; tb/lib/ fixtures: floating source, RC loads, MCU model
python/melrect/  raw reader, PCE and PG-state extractors, gm/ID tables, match sweep, plots
tests/   pytest of the extractors
signoff/ melrect.limits.toml (locked copy), melrect.toml, pending
docs/    failures.md (design failures and attempts), review.md (review findings and their
         tests), match_sweep.md (generated), plots/
```
