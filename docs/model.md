# melrect's Verilog-A model (milestone 3)

model/melrect.va (OpenVAF), ports VSTORE PG GND PIN, PIN the available power in dBm as a voltage.
Its equations are in its header; its parameters per corner are model/melrect_CORNER.inc,
written by python/melrect/fit_model.py (`make model-fit`) from the project's own transistor runs:

| Part | Law | Fitted on |
|---|---|---|
| harvest | i = isc (1 - (V/voc)^n); ln isc, ln voc, n cubics in the power | tb/model_fit.sp: rect_core behind the match, VSTORE forced up a staircase of four levels at -13, -9.4, -5.8, -2.2, +1.4, +5 dBm (not the model bench's powers or load) |
| clamp after RDY | i = g1 vs1 ln(1 + exp((V - vk1)/vs1)) | tb/model_fit_dc.sp, S1: nano_ref + clamp on a 0.1 V/ms sweep |
| clamp before RDY | the same law, vk0 g0 vs0 | S2: the clamp alone with RDY low |
| iq | constant above ~0.1 V | S1 at 1.2 V |
| RDY | state R: tau_rdy dR/dt = on(V - vrdy) - R, RDY = R > 1/2 | S5 (vrdy, 0.1 V/ms), S1 (delay on the vref bench's ramp) |
| PG | state G: tau_pg dG/dt = RDY s((V - vrise + vhyst G)/wpg) - G, PG = G VSTORE | S3 (as pg_threshold), S4 (as pg_ramp; tau_pg by bisection on the same equations) |

## The model bench (row model_accuracy)

python/melrect/model_bench.py, the command bench `model`: one run a corner and power. It
compiles the model in the run folder, runs it into 20 kohm from its operating point, then the
whole top behind the match into 20 kohm, held at the model's VSTORE through 0.1 S, from its
operating point with the RF off (the reference settled; the runs below, made up to commit 9fbe5e1,
held from 0 V with the RF off until RDY instead: docs/failures.md, entry 137), the RF on under
the hold (1.5 us; 4 us where the model's RDY stays low), the hold released over 2 us
(conductance 0.1 S -> 1 uS geometrically), then 2.9 us (3.2 x 20 kohm x 45 pF) and judged over
the last 1 us; every step at most 55 ps.

No board capacitor on VSTORE: the row reads "into 20 kohm"; with the sensitivity bench's 20 pF
the run needs 1.2 us more of RF (about 1.2 min at tt).

Runs at tt (extracted rect_core, the other blocks' schematics; `signoff sim
signoff/melrect.toml model --corner tt --at pin_dbm=P --out build/sim/model-tt-P-...`):

| P (dBm) | model (V) | transistor (V) | error_ratio | run (min) | drifts VSTORE / VBN / VBP (%) | commit |
|---|---|---|---|---|---|---|
| -12 | 0.5094 | 0.5857 | 1.308 (miss) | 8.73 | 0.03 / 0.03 / 0.16 | 2a1e9fd (the -12 dBm run's path is unchanged in 8073db4) |
| -6 | 1.2567 | 1.2476 | refused (VBN 1.12 %, VBP 0.84 %; 0.1 us of RF before the release) | 5.79 | 0.29 / 1.12 / 0.84 | 2a1e9fd |
| -6 | 1.2567 | 1.2493 | 0.068 | 7.44 | 0.07 / 0.18 / 0.21 | 8073db4 |
| 0 | 1.5453 | 1.5098 | 0.260 | 7.45 | 0.13 / 0.27 / 0.19 | 8073db4 |
| +5 | 1.5572 | 1.5208 | 0.278 | 6.74 | 0.11 / 0.08 / 0.12 | 8073db4 |

Other corners (commit 657745b's cards and bench, `--corner C`):

| corner, P | model (V) | transistor (V) | error_ratio | run (min) | drifts VSTORE / VBN / VBP (%) |
|---|---|---|---|---|---|
| ff_hot, 0 dBm | 1.5414 | 1.4672 | 0.540 (met; target 0.5 missed) | 7.09 | 0.20 / 0.08 / 0.22 |
| ss_cold, -6 dBm | 1.2698 | 0.9294 (falling) | refused | 7.37 | 14.5 / 40.5 / 22.0 |

At ss_cold, -6 dBm, VBN fell to -0.09 V when the RF came on under the hold and stayed near 0 V
for the 1.5 us; released, VSTORE fell from 1.27 to 0.90 V while VBN climbed back to 0.31 V: the
core's bias at ss_cold (review R4: 13 to 16 us to settle) is far from settled in this bench's
time, whatever the model says (docs/failures.md, entry 78).

At 0 and +5 dBm the clamp sets VSTORE: its loop holds 1.510 to 1.521 V under RF, 30 to 35 mV
below what its DC I-V (S1) gives at the same current (about 1 mA at 1.55 V); the model follows
the DC I-V. Not explained yet: a rectified RF ripple at the tap or the OTA's input is a guess.

## The held start against a cold start (review R10)

The model bench starts transistor level held at the model's VSTORE; the issue asked for one
comparison with a cold start. At -12 dBm into 20 kohm both benches ran in the CI run of commit
76bce61 (`bash .ci/run`, the crest-fed core as drawn): the model bench's transistor level
(vstore_tran_v, held start, no board capacitor) against the sensitivity bench (from 0 V, 20 pF
beside the load, stopped by its settle rule):

| corner | held start (model bench) | cold start (sensitivity) | cold start settled |
|---|---|---|---|
| tt | 0.5857 V | 0.5168 V (8 us) | - |
| ss_cold | 0.6364 V | 0.4192 V (5 us, a shelf) | 0.5797 V at 16 us (the rule with VBN, scratch copy of commit 200ab6f) |
| ff_hot | 0.4954 V | 0.4877 V (5 us) | 0.4878 V at 6 us (same scratch copy) |

At tt the two starts differ by 69 mV (12 %), at ss_cold by 57 mV once the cold start has settled;
at ff_hot by 8 mV. So on this core the level depends on the history (review R1): the held start
is not yet a fair start for the model's judgement at low power, and model_accuracy's misses at
-12 dBm (tt 1.308, ss_cold 2.140) are of the same size as this difference: in error_ratio's
units (abs(difference) / max(10 % of the transistor level, 20 mV)) the gap between the two starts
alone is 1.18 at tt and 0.89 at ss_cold (against the held start). The comparison is to be made
again once the core has one settled level.

### Again on the core with the gates' clips (CI rehearsal of commit c53cf4f)

The same comparison in the CI rehearsal of commit c53cf4f (`bash .ci/run` on a clean clone; the
resistor-set core with the gates' clips, cards refitted at commit 3783385): the model bench's
held start at -12 dBm (vstore_tran_v) against the sensitivity bench's cold start (vstore_v, run
until VSTORE and VBN have settled, reltol 1e-4):

| corner | held start (model bench) | cold start (sensitivity) | difference | model (error_ratio against the held start) |
|---|---|---|---|---|
| tt | 0.5893 V | 0.5187 V | 71 mV (1.37 in error_ratio's units) | 0.5867 V (0.048) |
| ss_cold | 0.6360 V | 0.5853 V | 51 mV (0.87) | 0.5993 V (0.584) |
| ff_hot | 0.4831 V | 0.4579 V | 25 mV (0.55) | 0.4952 V (0.260) |

The two starts still end 25 to 71 mV apart at -12 dBm: the core's light-load level depends on its
history there (the two benches also differ in reltol, 1e-3 and 1e-4, which at ff_hot moved a
settled level by 20 to 30 mV: docs/failures.md, entry 128). So the held start is not yet the fair
start that review R10 asks for at -12 dBm; the model, fitted on forced-VSTORE runs, sits near the
held start at tt and between the two at ss_cold. The three corner-powers without a value in that
run (tt -10, ff_hot -10, ff_hot -8 dBm) are in docs/failures.md, entries 131 to 133: there the
model reads 0.1 to 0.3 V over the whole top held at its level, though its cards follow the
core's own forced I-V at those powers within a few uA.

## Cost

`make model-fit`: tb/model_fit.sp 11.3 min a corner at tt (29.1 us of RF), tb/model_fit_dc.sp
0.8 min: about 12 core-minutes a corner, 36 for three (the brief's budget: about 30).

The model bench in the CI run of commit 76bce61 (`bash .ci/run`, 8 runs at a time on 8 cores): 30
runs, 249.1 core-minutes, 7.3 to 10.2 min a run (over the plan's 8 min at -12 and -10 dBm, where
4 us of RF run under the hold); error_ratio met at 18 of 30 corner-powers, missed at tt -12 dBm
(1.308), ss_cold -12 dBm (2.140) and ff_hot -8 dBm (4.819), and refused at 9 for drift (the
crest-fed core's light-load runaway, review R1): row model_accuracy on signoff/pending. The cards
in model/ were fitted on that core (the core the CI run simulated).

The CI rehearsal of commit c53cf4f (the clipped core, its cards): 30 runs, 245.3 core-minutes,
6.9 to 10.1 min a run; error_ratio met at all 27 judged corner-powers (worst 0.584, ss_cold -12
dBm), no value at tt -10, ff_hot -10 and ff_hot -8 dBm (windows refused for drift): row
model_accuracy on signoff/pending.

## Charge-up of 10 nF to PG (model alone, `make charge-up`)

From 0 V, no load but the model's own iq; time from the source's turn-on to PG's rise (`make
charge-up` with the cards of commit 44f8b50, fitted on the nano_ref of commit 69b4eaf):

| corner | -10 dBm | -5 dBm | 0 dBm |
|---|---|---|---|
| tt | PG never rises (VSTORE 0.981 V after 20 ms) | 61.0 us (PG at 1.207 V) | 41.0 us (1.480 V) |
| ss_cold | never (1.020 V) | 83.0 us (1.281 V) | 63.0 us (1.434 V) |
| ff_hot | never (0.785 V) | 60.4 us (1.177 V) | 33.0 us (1.435 V) |

The model's -10 dBm open-circuit level sits under PG's rising threshold (1.10 V) at every corner,
as review R4 found at transistor level at ff_hot (0.737 V); at tt the model reads low at -12 dBm
(0.509 against 0.586 V), so its -10 dBm level is likely low too. PG's rise at -5 and 0 dBm is set
by RDY's delay (21 / 45 / 13 us after 0.87 / 0.91 / 0.81 V at tt / ss_cold / ff_hot), not by the
charge.
