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
extracted: every bench simulates the extracted core. Misses are listed in `signoff/pending`
with their worst figures; the Verilog-A model and the datasheet are milestone 3.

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
| rect_core | spice/rect_core.spice, layout/rect_core.py | nfet/pfet lvt bridge (W 100 um each, 10 um fingers, interdigitated); every gate driven from the other leg through a MIM cap (0.2 pF n, 0.3 pF p, with 0.1 pF from each p gate to VSTORE) and biased from replicas of the bridge devices (VBN, VBP), fed by a crest detector on PB; four BBCC switches on the same gates hold NB at the lowest and PB at the highest node; 1.8 pF DC blocks. Drawn: 17,562 um2 (figure rect_core.area_um2 of `signoff run signoff/rect_core.toml` in the CI run of commit 1e9dfe0) |
| clamp | spice/clamp.spice | two diode-connected stacks over wide feet whose common gate a linear loop drives (review R2): a symmetrical OTA (a res_xhigh_po tap of VSTORE, ratio 0.4016, against VREF) sources or sinks current into the gate, a capacitor from VSTORE adds a proportional term, the tail is boosted by a copy of the stack's current; the knee is 1.525 V at tt; a slope detector pulls the gate up while VSTORE rises faster than ~0.65 mV/ns, and a VREF-free backstop (a pfet on a second tap) above about 1.74 V; the feet conduct until RDY; 47 devices |
| nano_ref | spice/nano_ref.spice | beta multiplier (I0 20 nA) with resistor-degenerated PMOS mirrors for matching; VREF 0.59 V from a pnp Vbe share plus a PTAT current; VBP for the comparators; RDY latched once the start-up has let go and a timer has let VREF settle, reset only by a brown-out; the start-up kick is blocked after RDY |
| pg_det | spice/pg_det.spice | res_xhigh_po divider (16/30, 16/27 with PG high), filtered; two-stage comparator held low until RDY; output NAND with RDY |
| top | spice/melrect.spice | the four leaves, CL, the deep n-well junctions |
| board match | spice/match.spice | L-match to 4.5 kohm, inductors of Q = 30; its shunt capacitor retuned to the extracted core (0.150 pF) |

## Table of results

Copied from `build/signoff/melrect/spec/table.md` of one CI run (`bash .ci/run` on a clean clone,
empty HOME: make test, that is pytest, `make layout`, `signoff run signoff/rect_core.toml` and
`signoff run signoff/melrect.toml`) at commit 611dcbd; corners tt (27 C), ss_cold (0 C), ff_hot (70 C) as
the specification's limits file gives them; mismatch rows over 30 samples; every bench on the
extracted rect_core (the other blocks are not drawn yet, hence "on the schematic").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -5 dBm available power into 2 kohm and 100 pF, extracted core | at least 25 | 44.796 | % | ff_hot | 44.796 | 47.703 | met on the schematic |
| VSTORE at -12 dBm into 20 kohm and 20 pF | at least 0.4 | 0.41922 | V | ss_cold | 0.41922 | 0.516 | met on the schematic |
| Highest VSTORE at +5 dBm into 1 Mohm and 20 pF, from 0 V | at most 1.95 | 1.8305 | V | tt | 1.759 | 1.8305 | met on the schematic |
| PG rising threshold, untrimmed | at least 0.98, at most 1.22 | 1.1083 | V | ss_cold temp=70 | 1.0971 | 1.1083 | met on the schematic |
| PG rising threshold under mismatch, mean +- 3 sigma | at least 0.98, at most 1.22 | 1.1733 | V | ss_cold temp=70, 3sigma of 30 samples | 1.0385 | 1.1733 | met on the schematic |
| PG hysteresis, untrimmed | at least 0.06, at most 0.16 | 0.12555 | V | ss_cold temp=0 | 0.11823 | 0.12555 | met on the schematic |
| PG hysteresis under mismatch, mean +- 3 sigma | at least 0.06, at most 0.16 | 0.13052 | V | ss_cold temp=0, 3sigma of 30 samples | 0.11272 | 0.13052 | met on the schematic |
| PG edges while VSTORE sits at 1.30 V under a 150 mV peak-to-peak 1 MHz burst | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Reference and detector current at VSTORE 1.2 V | at most 400 | 249.16 | nA | tt | 249.16 | 249.16 | met on the schematic |
| PG rise, from the start of a 100 us ramp of VSTORE from 0 to 1.4 V (100 us after its end) | at most 200 | 105.73 | us | ss_cold | 85.06 | 105.73 | met on the schematic |
| Largest forward bias of any bridge source- or drain-bulk junction, -5 dBm, steady state | at most 0.3 | 0.11823 | V | ff_hot | 0.07256 | 0.11823 | met on the schematic |
| Largest forward bias of any bridge source- or drain-bulk junction, +5 dBm, steady state | at most 0.3 | 0.22845 | V | ff_hot | 0.16678 | 0.22845 | met on the schematic |
| PG edges over one slow sweep up and down: one rise and one fall | at least 2, at most 2 | 2 |  | tt temp=0 | 2 | 2 | met on the schematic |
| PG edges over one slow sweep, in every mismatch sample | at least 2, at most 2 | 2 |  | tt temp=0 sample 1 | 2 | 2 | met on the schematic |
| Worst error of the Verilog-A model's VSTORE into 20 kohm, -12 to +5 dBm, as a share of 10% or 20 mV, whichever is larger | at most 1 |  |  |  |  |  | not measured |
| PG threshold shift below a 1 MHz ripple on VSTORE | at least 30 | 43.876 | dB | ss_cold | 43.876 | 50.229 | met on the schematic (stretch) |
| Source, match, whole top, 500 pF store and MCU at -5 dBm: VSTORE passes 1.40 V (F2, M6) | at least 1.4 | 1.4093 | V | ff_hot | 1.4093 | 1.4989 | met on the schematic |
| The chain at -5 dBm: exactly one PG rise | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The chain at -5 dBm: PG rises at VSTORE >= 0.98 V (F5) | at least 0.98 | 1.4009 | V | ff_hot | 1.4009 | 1.4766 | met on the schematic |
| The chain at -5 dBm, MCU running: largest gate-drain, gate-source or gate-bulk voltage of any bridge or BBCC device (M2) | at most 1.95 | 1.8514 | V | tt | 1.7395 | 1.8514 | met on the schematic |
| The chain's cold start: largest v(PG)/v(VSTORE) while VSTORE is between 0.3 V and its first pass of 0.9 V, PG on the MCU pin (M5) | at most 0.3 | 0.0004 |  | ff_hot | 0.0002 | 0.0004 | met on the schematic |
| The 100 us ramp: largest v(PG)/v(VSTORE) while VSTORE is between 0.3 V and its first pass of 0.9 V (M5) | at most 0.3 | 0.0173 |  | ss_cold | 0.0085 | 0.0173 | met on the schematic |
| The chain: RDY never falls after its first rise while VSTORE stays above 1.0 V (M9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PG rises at VSTORE >= 0.98 V on the 100 us ramp (F5) | at least 0.98 | 1.1908 | V | ff_hot | 1.1908 | 1.4 | met on the schematic |
| Largest abs(v(A) - v(C)) at +5 dBm: device stress on 1.8 V devices (F9) | at most 1.95 | 2.2117 | V | tt | 2.1145 | 2.2117 | missed on the schematic |
| Charge ramps of 0.05 to 1 mV/ns into 540 pF after RDY, and a dip to 0.5 V: VSTORE never passes 1.95 V, whatever VREF does (M1) | at most 1.95 | 1.8322 | V | ss_cold | 1.7548 | 1.8322 | met on the schematic |
| clamp_ramp in every one of 30 mismatch samples, at tt only (eight copies a run; three corners would triple the CI's longest mismatch job) (M1, M4) | at most 1.95 | 1.8147 | V | tt sample 15 | 1.7949 | 1.8147 | met on the schematic |
| RDY never falls after its first rise while VSTORE stays above 1.0 V, summed over clamp_ramp's eight copies (M9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The clamp bench's held start: RDY never falls after its first rise while VSTORE stays above 1.0 V (M9) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The clamp's knee (10 uA on the way up): above the chain's 1.40 V, below the gate-stress budget (M4) | at least 1.4, at most 1.65 | 1.5319 | V | ss_cold | 1.5186 | 1.5319 | met on the schematic |
| The clamp's knee under mismatch, mean +- 3 sigma of 30 samples (M4) | at least 1.4, at most 1.65 | 1.6354 | V | tt, 3sigma of 30 samples | 1.4155 | 1.6354 | met on the schematic |
| Largest gate-drain, gate-source or gate-bulk voltage of any bridge or BBCC device at +5 dBm (second review, case 2) | at most 1.95 | 2.2726 | V | tt | 2.1259 | 2.2726 | missed on the schematic |
| VSTORE after a step to +5 dBm (1.5 mA Norton stand-in) with the reference running and the foot off (second review, case 1) | at most 1.95 | 1.8882 | V | ss_cold | 1.8831 | 1.8882 | met on the schematic |
| No PG edge while VSTORE sits at 0.95 V from 1 us on and VREF settles (second review, case 4) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

rect_core alone (`signoff run signoff/rect_core.toml`, same run): DRC (KLayout and Magic), LVS and
extraction clean, its row core_pce met; its last line was **SIGNOFF PASS rect_core**. The last
line for melrect was **SIGNOFF OPEN melrect (not signed off)**: every miss stands in `signoff/pending` with its figure, which
is not a sign-off. The CI run took 91 minutes on 8 cores (plan: 45; the chain at ss_cold alone 64 minutes). Planted faults: three of four caught; bbcc_gate_wrong_leg is a listed miss. The commits after
611dcbd change the README, docs, the pending list's reasons, comments in the clamp's netlist, and
three benches: clamp_step now runs 30 us after its step (so the row above, 1.8882 V over 5.5 us,
now misses at tt: 1.983 V with a 0.5 ns max step, 1.937 V with 1 ns, not converged, scratch runs of the final tree; it stands on signoff/pending:
the clamp lets go at the end of each stretch at +5 dBm sustained and VSTORE peaks again every 3
to 7 us; docs/failures.md, entry 58, open); the clamp bench's post gives no figure unless both
feet are off before the held start's step (entry 60); pytest gains three cases for that check.
No CI run was made of the final tree; the CI run of commit 2ff6ce3, with a clamp change since
reverted, failed clamp_knee_mismatch (entry 58). At ss_cold the -12 dBm row
is read at 5 us on a shelf: a 16 us run of the same deck settled at 0.579 V (docs/failures.md,
entry 54). The clamp_step row is judged from 1.40 V; from a level just under the clamp's knee the
same step passed 1.95 V at ff_hot in a scratch run (1.970 V; docs/failures.md, entry 56).

Known defects found in milestone 2 and open (docs/failures.md): the held-start rows clamp_vdiff
and clamp_gate_stress miss even with an ideal clamp at 1.50 V (vdiff 2.075 V, gate stress
2.272 V at tt; entry 59): at +5 dBm the core's drops and gate swing stand about 0.5 V above
VSTORE. At -5 dBm into a light load (1 Mohm, 20 pF) the core's crest-fed bias runs away after the
RF turns on: VSTORE falls from 1.59 V to 0.76 V, RDY falls, and the chip sits at 1.15 V with RDY
low (tt, scratch; entry 61); no row judges it yet.

![chain at tt](docs/plots/chain_tt.png)

The chain at tt (`make plots` from the chain's raw file of the CI run of commit 611dcbd): the
floating source at -5 dBm charges the 500 pF store from 0 V; until RDY both start-up stacks of
the clamp hold VSTORE near 1.15 V; RDY at 29.1 us lets the feet go, PG rises once at 1.44 V
(31.3 us) and the MCU's 2 mA bursts run while VSTORE climbs on toward the clamp (peak 1.499 V;
1.481 V over the last 2 us of the run, 10 us after PG). PG reads at most 0.0002 of VSTORE before
VSTORE first passes 0.9 V.

![rect_core layout](docs/plots/rect_core_layout.png)

rect_core as drawn by layout/rect_core.py (`make layout`, plot by `make plots`): the p-well of the
nfets in its deep n-well (bottom) and the pfets' n-well above it, interdigitated A and C strips;
metal3 risers on both sides (A's nets west, C's east); the metal2 channel; the MIM caps (DC
blocks at the ends, gate coupling and p-gate caps in the middle, mirror-symmetric) and the
res_xhigh_po bias units at the two ends. 17,562 um2.

## Tools the project needs

- **signoff** (installed on the machine, `signoff help`): the project's sign-off. `signoff run
  signoff/melrect.toml` runs every row of the specification at every corner and ends with one
  line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every miss is on
  `signoff/pending`, which is not a sign-off.
- ngspice 45, Magic, netgen and KLayout (used by `signoff run` for DRC, LVS and extraction), the
  sky130A kit under `$PDK_ROOT`, make, and Python 3 with numpy, matplotlib, spicelib, gdstk and
  pytest (`requirements.txt`; `.ci/run` makes `build/venv`). The layout plot needs KLayout's
  Python module (`$PYTHON_EXE`).

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: pytest (extractors), `make layout`, then `signoff run signoff/rect_core.toml` (DRC, LVS, extraction and the core's own row) and `signoff run signoff/melrect.toml` (every row, on the extracted core) |
| `make layout` | rect_core's GDS from layout/rect_core.py into build/gds (never committed) |
| `make sim` | the main job: the chain and the RF benches at tt side by side, then the results table; 46.5 minutes on a fresh clone (commit 0a5c5cd, 8 cores, partly alongside a CI run; plan: 20), bound by the chain at tt; that run stopped at the clamp bench's miss before the table, which make prints since commit 611dcbd (not rerun) |
| `make plots` | the plots in docs/plots (gm/ID, the chain at tt from a `make sim` run, the layout); each is generated by the command named in the Makefile |
| `make tables` | gm/ID, current-density, fT and Vth tables into build/gmid |
| `make match-table` | the board match's tuning sweep, into docs/match_sweep.md |
| `signoff sim signoff/melrect.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` installs what the project uses, prints `signoff/pending` and runs `make test`.

## Repository

```
spice/   rect_core clamp nano_ref pg_det (leaf cells), melrect (top), match (board)
layout/  rect_core.py (the core's layout, gdstk), plot_layout.py (its PNG, KLayout)
tb/      one deck a bench; tb/lib/ fixtures: floating source, RC loads, MCU model
python/melrect/  raw reader, PCE and PG-state extractors, gm/ID tables, match sweep, plots
tests/   pytest of the extractors; faults/ the planted faults (patches applied to a copy)
signoff/ melrect.limits.toml (locked copy), melrect.toml, rect_core.toml, pending
docs/    failures.md (design failures and attempts), review.md (review findings and their
         tests), match_sweep.md (generated), plots/
```
