# melrect

melrect is a 915 MHz RF energy-harvesting front end for a batteryless microcontroller, in
SKY130 (sky130A), at transistor level. A full-wave CMOS bridge rectifier with a bulk-biasing
control circuit (BBCC) charges the storage rail VSTORE from a floating 50 ohm antenna through
the board's L-match; a shunt clamp keeps VSTORE below 1.95 V, a nanoamp reference gives VREF,
and a power-good detector releases the MCU (PG) once VSTORE has crossed 1.10 V. Its headline
figure is the power conversion efficiency (PCE) at -5 dBm.

This is milestone 2 of the melrect specification: the repairs found by the review of
milestone 1, every row at every corner and under mismatch, and the rectifier core (bridge, BBCC,
coupling capacitors, gate bias) drawn by a short gdstk script, clean in DRC and LVS, and
extracted: every bench simulates the extracted core. Its last repairs came from the review of
milestone 2: the clamp is a linear shunt loop (R2) and the BBCC fault is caught on the core alone
at +5 dBm (R7). Misses are listed in `signoff/pending` with their worst figures; the other repairs
of that review, the Verilog-A model and the datasheet are milestone 3.

## Block diagram

```
 board                          |  melrect (SKY130)
                                |
 antenna ~50 ohm -[41 nH]-+-- RFP -[1.8 pF]- A -+                   +------------ VSTORE
 (floating)               |                     |  bridge + BBCC    |       |        |
                       [0.15 pF]                |  (rect_core)  ----+     clamp  CL 40 pF
                          |                     |  NB, PB wells     |       |
         -------[41 nH]---+-- RFN -[1.8 pF]- C -+                   |  nano_ref --VREF,VBP,RDY--+
                                |                                   |                          |
 GND ---------------------------+-- GND (substrate) ----------------+------------------ pg_det --> PG
```

| Block | File | What it does |
|---|---|---|
| rect_core | spice/rect_core.spice, layout/rect_core.py | nfet/pfet lvt bridge (W 100 um each, 10 um fingers, interdigitated); every gate driven from the other leg through a MIM cap (0.2 pF n, 0.3 pF p, with 0.1 pF from each p gate to VSTORE) and biased from replicas of the bridge devices (VBN, VBP), fed by an 8 Mohm resistor from VSTORE; four BBCC switches on the same gates hold NB at the lowest and PB at the highest node; 1.8 pF DC blocks. Drawn: 11,812 um2 (figure rect_core.area_um2 of `signoff run signoff/rect_core.toml`, layout commit 8e01334; 17,562 before the compaction) |
| clamp | spice/clamp.spice | two diode-connected stacks over wide feet whose common gate a linear loop drives (review R2): a symmetrical OTA (a res_xhigh_po tap of VSTORE, ratio 0.4016, against VREF) sources or sinks current into the gate, a capacitor from VSTORE adds a proportional term, the tail is boosted by a copy of the stack's current; the knee is 1.525 V at tt; a slope detector pulls the gate up while VSTORE rises faster than ~0.65 mV/ns, and a VREF-free backstop (a pfet on a second tap) above about 1.74 V; the feet conduct until RDY; 47 devices |
| nano_ref | spice/nano_ref.spice | beta multiplier (I0 20 nA) with resistor-degenerated PMOS mirrors for matching; VREF 0.59 V from a pnp Vbe share plus a PTAT current; VBP for the comparators; RDY latched once the start-up has let go and a timer has let VREF settle, reset only by a brown-out; the start-up kick is blocked after RDY |
| pg_det | spice/pg_det.spice | res_xhigh_po divider (16/30, 16/27 with PG high), filtered; two-stage comparator held low until RDY; output NAND with RDY |
| top | spice/melrect.spice | the four leaves, CL, the deep n-well junctions |
| board match | spice/match.spice | L-match to 4.5 kohm, inductors of Q = 30; its shunt capacitor retuned to the extracted core (0.150 pF) |

## Table of results

Copied from `build/signoff/melrect/spec/table.md` of one CI run (`bash .ci/run` on a clean clone
with an empty HOME and a read-only copy of the shared folder beside it: make test, that is
pytest, `make layout`, `signoff run signoff/rect_core.toml` and `signoff run
signoff/melrect.toml`) at commit 8537977; corners tt (27 C), ss_cold (0 C), ff_hot (70 C) as the
specification's limits file gives them; mismatch rows over 30 samples; every bench on the
extracted rect_core (the other blocks are not drawn yet, hence "on the schematic"; core_hot
simulates the extracted core alone).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -5 dBm available power into 2 kohm and 100 pF, extracted core | at least 25 | 44.714 | % | ff_hot | 44.714 | 47.699 | met on the schematic |
| VSTORE at -12 dBm into 20 kohm and 20 pF | at least 0.4 | 0.41915 | V | ss_cold | 0.41915 | 0.51612 | met on the schematic |
| Highest VSTORE at +5 dBm into 1 Mohm and 20 pF, from 0 V | at most 1.95 | 1.8572 | V | tt | 1.7876 | 1.8572 | met on the schematic |
| PG rising threshold, untrimmed | at least 0.98, at most 1.22 | 1.1083 | V | ss_cold temp=70 | 1.0971 | 1.1083 | met on the schematic |
| PG rising threshold under mismatch, mean +- 3 sigma | at least 0.98, at most 1.22 | 1.1733 | V | ss_cold temp=70, 3sigma of 30 samples | 1.0385 | 1.1733 | met on the schematic |
| PG hysteresis, untrimmed | at least 0.06, at most 0.16 | 0.12555 | V | ss_cold temp=0 | 0.11823 | 0.12555 | met on the schematic |
| PG hysteresis under mismatch, mean +- 3 sigma | at least 0.06, at most 0.16 | 0.13052 | V | ss_cold temp=0, 3sigma of 30 samples | 0.11272 | 0.13052 | met on the schematic |
| PG edges while VSTORE sits at 1.30 V under a 150 mV peak-to-peak 1 MHz burst | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Reference and detector current at VSTORE 1.2 V | at most 400 | 249.16 | nA | tt | 249.16 | 249.16 | met on the schematic |
| PG rise, from the start of a 100 us ramp of VSTORE from 0 to 1.4 V (100 us after its end) | at most 200 | 105.73 | us | ss_cold | 85.06 | 105.73 | met on the schematic |
| Largest forward bias of any bridge source- or drain-bulk junction, -5 dBm, steady state | at most 0.3 | 0.11584 | V | ff_hot | 0.07266 | 0.11584 | met on the schematic |
| Largest forward bias of any bridge source- or drain-bulk junction, +5 dBm, steady state | at most 0.3 | 0.22543 | V | ff_hot | 0.16943 | 0.22543 | met on the schematic |
| PG edges over one slow sweep up and down: one rise and one fall | at least 2, at most 2 | 2 |  | tt temp=0 | 2 | 2 | met on the schematic |
| PG edges over one slow sweep, in every mismatch sample | at least 2, at most 2 | 2 |  | tt temp=0 sample 1 | 2 | 2 | met on the schematic |
| Worst error of the Verilog-A model's VSTORE into 20 kohm, -12 to +5 dBm, as a share of 10% or 20 mV, whichever is larger | at most 1 |  |  |  |  |  | not measured |
| PG threshold shift below a 1 MHz ripple on VSTORE | at least 30 | 43.876 | dB | ss_cold | 43.876 | 50.229 | met on the schematic (stretch) |
| Source, match, whole top, 500 pF store and MCU at -5 dBm: VSTORE passes 1.40 V (F2, M6) | at least 1.4 | 1.412 | V | ff_hot | 1.412 | 1.4997 | met on the schematic |
| The chain at -5 dBm: exactly one PG rise | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The chain at -5 dBm: PG rises at VSTORE >= 0.98 V (F5) | at least 0.98 | 1.4034 | V | ff_hot | 1.4034 | 1.4769 | met on the schematic |
| The chain at -5 dBm, MCU running: largest gate-drain, gate-source or gate-bulk voltage of any bridge or BBCC device (M2) | at most 1.95 | 1.853 | V | tt | 1.7432 | 1.853 | met on the schematic |
| The chain's cold start: largest v(PG)/v(VSTORE) while VSTORE is between 0.3 V and its first pass of 0.9 V, PG on the MCU pin (M5) | at most 0.3 | 0.0004 |  | ff_hot | 0.0002 | 0.0004 | met on the schematic |
| The 100 us ramp: largest v(PG)/v(VSTORE) while VSTORE is between 0.3 V and its first pass of 0.9 V (M5) | at most 0.3 | 0.0173 |  | ss_cold | 0.0085 | 0.0173 | met on the schematic |
| The chain: RDY never falls after its first rise while VSTORE stays above 1.0 V (M9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PG rises at VSTORE >= 0.98 V on the 100 us ramp (F5) | at least 0.98 | 1.1908 | V | ff_hot | 1.1908 | 1.4 | met on the schematic |
| Largest abs(v(A) - v(C)) at +5 dBm: device stress on 1.8 V devices (F9) | at most 1.95 | 2.2364 | V | tt | 2.14 | 2.2364 | missed on the schematic |
| rect_core alone at +5 dBm into 1 Mohm and 20 pF, VSTORE held at the clamp's knee (1.52 V): largest forward bias of any bridge source- or drain-bulk junction, steady state (invariant 1; second review of milestone 2, R7) | at most 0.3 | 0.2215 | V | ff_hot | 0.15779 | 0.2215 | met |
| Charge ramps of 0.05 to 1 mV/ns into 540 pF after RDY, and a dip to 0.5 V: VSTORE never passes 1.95 V, whatever VREF does (M1) | at most 1.95 | 1.8542 | V | ss_cold | 1.7799 | 1.8542 | met on the schematic |
| clamp_ramp in every one of 30 mismatch samples, at tt only (eight copies a run; three corners would triple the CI's longest mismatch job) (M1, M4) | at most 1.95 | 1.8325 | V | tt sample 7 | 1.8144 | 1.8325 | met on the schematic |
| RDY never falls after its first rise while VSTORE stays above 1.0 V, summed over clamp_ramp's eight copies (M9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The clamp bench's held start: RDY never falls after its first rise while VSTORE stays above 1.0 V (M9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The clamp's knee (10 uA on the way up): above the chain's 1.40 V, below the gate-stress budget (M4) | at least 1.4, at most 1.65 | 1.5208 | V | ff_hot | 1.5208 | 1.5247 | met on the schematic |
| The clamp's knee under mismatch, mean +- 3 sigma of 30 samples (M4) | at least 1.4, at most 1.65 | 1.4379 | V | tt, 3sigma of 30 samples | 1.4379 | 1.607 | met on the schematic |
| Largest gate-drain, gate-source or gate-bulk voltage of any bridge or BBCC device at +5 dBm (second review, case 2) | at most 1.95 | 2.2913 | V | tt | 2.1496 | 2.2913 | missed on the schematic |
| Highest VSTORE over 30 us after a step to +5 dBm (1.5 mA Norton stand-in) with the reference running and the foot off (second review, case 1) | at most 1.95 | 1.9214 | V | ss_cold | 1.9144 | 1.9214 | met on the schematic |
| Sustained +5 dBm (clamp_step's 1.5 mA Norton): VSTORE's range over the last 10 us of the 30 us after the step, no saw-tooth (milestone-2 review R2) | at most 0.05 | 0.00339 | V | ff_hot | 0.000791 | 0.00339 | met on the schematic |
| No PG edge while VSTORE sits at 0.95 V from 1 us on and VREF settles (second review, case 4) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

rect_core alone (`signoff run signoff/rect_core.toml`, same run): DRC (KLayout and Magic), LVS and
extraction clean, its row core_pce met; its last line was **SIGNOFF PASS rect_core**. The last
line for melrect was **SIGNOFF OPEN melrect (not signed off)**: the three rows it fails
(model_accuracy, not built; clamp_vdiff and clamp_gate_stress, the held start at +5 dBm) stand on
`signoff/pending` with their figures, which is not a sign-off. Planted faults: four of four
caught (no_startup_kick by pg_response, hysteresis_switch_off by pg_hysteresis, no_backstop by
clamp_ramp, bbcc_gate_wrong_leg by bulk_bias_hot at every corner, 0.337 to 0.401 V). pytest: 31
passed. The run took 57.8 minutes on 8 cores (`time bash .ci/run`; the melrect spec stage 50.8
min, its faults 4.6 min; the previous CI run, of commit 611dcbd, 91 min).

Since the CI run of commit 611dcbd: the clamp is a linear shunt loop (review of milestone 2, R2;
docs/failures.md, entries 63 to 69): clamp_power_step is met at every corner with its figure
converged (1.91441 V at tt with a max step of 0.5 and of 0.25 ns) and no saw-tooth (own row
clamp_settle_range, 0.8 to 3.4 mV), the control draws 15.8 / 11.5 / 27.3 nA at 1.2 V (tt /
ss_cold / ff_hot, within its 30 nA), and the knee's 3 sigma spread narrowed (1.438 to 1.607 V);
the held start's figures rose 25 to 30 mV (entry 69), and just after RDY the backstop, not the
loop, catches clamp_ramp's ramps (entry 67). The BBCC fault is caught by the new bench core_hot
(entry 62). The chain runs with KLU (same figures at tt, entry 70). The commits after 8537977
change the README, docs, the pending list's reasons, comments (spice/clamp.spice, tb/core_hot.sp,
tb/clamp.sp, the BBCC fault's first lines), and tb/clamp_step.sp, which now prints vstore_range_v only when its case is reached, as it did
vstore_max_v (reached at every corner in the CI run; rerun at tt, `signoff sim
signoff/melrect.toml clamp_step --corner tt`: the same figures, 1.9144 V and 2.012 mV).

Core-minutes by bench in that run (`python3 python/melrect/runtimes.py` on its
build/signoff/melrect/spec; one ngspice a run on one core; the faults' reruns and rect_core's
sign-off are not in it):

| Bench | Runs | Core-minutes | Longest run (min) | Where |
|---|---|---|---|---|
| chain | 3 | 102.5 | 42.6 | ss_cold |
| clamp | 3 | 56.2 | 19.4 | tt |
| clamp_ramp | 33 | 30.7 | 1.1 | tt_sample_3 |
| sensitivity | 3 | 22.8 | 7.7 | ss_cold |
| clamp_step | 3 | 17.3 | 5.8 | ff_hot |
| pce | 3 | 14.3 | 4.8 | ss_cold |
| pg_threshold | 189 | 7.6 | 0.1 | ss_cold_temp_0_sample_29 |
| core_hot | 3 | 6.9 | 2.3 | tt |
| clamp_iv | 33 | 4.4 | 0.1 | tt |
| pg_ripple | 3 | 0.7 | 0.3 | ss_cold |
| pg_burst | 3 | 0.7 | 0.2 | tt |
| pg_early | 3 | 0.3 | 0.1 | ss_cold |
| pg_ramp | 3 | 0.2 | 0.1 | ff_hot |
| iq | 1 | 0.0 | 0.0 | tt |
| all | 286 | 264.7 | | |

Known defects, open (docs/failures.md; each is a repair of the review of milestone 2, the next
milestone's first part): the held-start rows clamp_vdiff and clamp_gate_stress miss even with an
ideal clamp (entry 59; core_hot, the core alone held at the knee at +5 dBm, reads 1.960 V and
2.057 V at tt in steady state, entry 62): at +5 dBm the core's drops and gate swing stand about
0.5 V above VSTORE (review R3). At -5 dBm into a light load (1 Mohm, 20 pF) the core's crest-fed
bias runs away after the RF turns on: VSTORE falls from 1.59 V to 0.76 V, RDY falls, and the chip
sits at 1.15 V with RDY low (tt, scratch, with the bang-bang clamp; entry 61; review R1); no row
judges it yet (the sleep bench is on `signoff/pending` as a part not built). At ss_cold the -12 dBm
row is read at 5 us on a shelf: a 16 us run of the same deck settled at 0.579 V (entry 54, R4).
The run-time budgets of the review of milestone 1 (M7) are missed: `make sim` below, the chain
28 to 43 min a corner (budget 15).

![chain at tt](docs/plots/chain_tt.png)

The chain at tt (python/melrect/plots.py, the command `make plots` runs, on the chain's raw file of
a `make sim` run on a fresh clone of commit 8537977): the floating source at -5 dBm charges the
500 pF store from 0 V; until RDY both start-up stacks of the clamp hold VSTORE near 1.15 V; RDY at
26.9 us hands the feet to the loop, which keeps them off below the knee; PG rises once at 1.465 V
(29.7 us) and the MCU's 2 mA bursts run while VSTORE climbs on toward the clamp (peak 1.4997 V;
1.482 V over the last 2 us of the run, 10 us after PG). PG reads at most 0.0002 of VSTORE before
VSTORE first passes 0.9 V (the CI run of the same commit).

![rect_core layout](docs/plots/rect_core_layout.png)

rect_core as drawn by layout/rect_core.py (`make layout`, plot by `make plots`): the p-well of the
nfets in its deep n-well (bottom) and the pfets' n-well above it, interdigitated A and C strips;
metal3 risers on both sides (A's nets west, C's east); beside them the DC blocks (A's west, C's
east) with the two halves of the 8 Mohm bias resistor XRB under them; the metal2 channel; the north
row of gate coupling and p-gate caps (mirror-symmetric) with the 250 kohm gate feeds at its two
ends. 11,812 um2 (was 17,562 before review R8's compaction).

## Tools the project needs

- **signoff** (installed on the machine, `signoff help`): the project's sign-off. `signoff run
  signoff/melrect.toml` runs every row of the specification at every corner and ends with one
  line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every miss is on
  `signoff/pending`, which is not a sign-off.
- ngspice 45, Magic, netgen and KLayout (used by `signoff run` for DRC, LVS and extraction), the
  sky130A kit under `$PDK_ROOT`, make, and Python 3 with numpy, matplotlib, spicelib, gdstk and
  pytest (`requirements.txt`), in `build/venv`, which the Makefile makes on first use (Debian's
  python3-venv). The layout plot needs KLayout's Python module (`$PYTHON_EXE`).

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: pytest (extractors), `make layout`, then `signoff run signoff/rect_core.toml` (DRC, LVS, extraction and the core's own row) and `signoff run signoff/melrect.toml` (every row, on the extracted core) |
| `make venv` | build/venv from requirements.txt; every target below that runs Python makes it first, so a fresh clone needs no step before `make sim` or `make test` |
| `make layout` | rect_core's GDS from layout/rect_core.py into build/gds (never committed) |
| `make sim` | the main job: the chain and the RF benches at tt side by side, then the results table; 33.9 minutes on a fresh clone with an empty HOME (commit 8537977, 8 cores, its first 27 minutes alongside a CI run; budget 20), bound by the chain at tt; it made build/venv and the GDS itself, printed its table and exited 2, as the clamp bench misses clamp_vdiff and clamp_gate_stress (on `signoff/pending`) |
| `make plots` | the plots in docs/plots (gm/ID, the chain at tt from a `make sim` run, the layout); each is generated by the command named in the Makefile |
| `make tables` | gm/ID, current-density, fT and Vth tables into build/gmid |
| `make match-table` | the board match's tuning sweep, into docs/match_sweep.md |
| `make model-fit` | the Verilog-A model's parameters, model/melrect_CORNER.inc: the fitting benches model_fit (harvest) and model_fit_dc (clamp, RDY, PG) at each corner, two at a time (FIT_JOBS), then python/melrect/fit_model.py; about 11 core-minutes a corner at tt |
| `make charge-up` | the model alone charging 10 nF to PG at -10, -5 and 0 dBm at each corner (seconds) |
| `signoff sim signoff/melrect.toml BENCH --corner tt` | one bench at one corner, while designing (the model bench one power at a time: `--at pin_dbm=-6`) |

`.ci/run` installs what the project uses (make and python3-venv from Debian, then `make venv`),
prints `signoff/pending` and runs `make test`. `python3 python/melrect/runtimes.py` prints the
core-minutes by bench of the last `signoff run` (build/signoff/melrect/spec), the table below.

## Repository

```
spice/   rect_core clamp nano_ref pg_det (leaf cells), melrect (top), match (board)
layout/  rect_core.py (the core's layout, gdstk), plot_layout.py (its PNG, KLayout)
model/   melrect.va (the Verilog-A model, OpenVAF), melrect_CORNER.inc (its parameters, generated)
tb/      one deck a bench; tb/lib/ fixtures: floating source, RC loads, MCU model
python/melrect/  raw reader, PCE and PG-state extractors and the measures they share, gm/ID
         tables, match sweep, plots, run times of a sign-off run
tests/   pytest of the extractors; faults/ the planted faults (patches applied to a copy)
signoff/ melrect.limits.toml (locked copy), melrect.toml, rect_core.toml, pending
docs/    failures.md (design failures and attempts), review.md (review findings and their
         tests), match_sweep.md (generated), plots/
```
