# Design review: findings, the tests that cover them, their status

Two reviews were held on the plan before any circuit existed: the design review of the plan
(findings F1 to F11) and a second review of the plan (cases 1 to 4). Each finding is listed with
the test or run that covers it and its status. "Met at tt" means the run named was made at tt
only; the other corners are judged by `signoff run` in CI (README, table of results).
Runs are `signoff sim signoff/melrect.toml BENCH --corner C` on the working tree between commits
3cb7a94 and 1337a75 unless named "scratch"; the figures at every corner are from the CI run of commit bb17794
(`bash .ci/run`), as in the README's table of results.
The review of milestone 1 (last section) was answered in milestone 2; its runs are named beside
each status. Figures marked "milestone 2" are from the CI run of commit 611dcbd (`bash .ci/run`
on a clean clone, empty HOME), the run of the README's table; every bench there simulates the
extracted rect_core. Statuses changed after that run name their own runs: scratch runs of the
final tree, or the CI run of commit 2ff6ce3, whose clamp change was then reverted (docs/failures.md,
entries 58 to 61). Figures marked "closing" are from the CI run of commit 8537977 (`bash .ci/run`
on a clean clone, empty HOME, 57.8 min on 8 cores: SIGNOFF PASS rect_core, SIGNOFF OPEN melrect,
faults four of four caught), the run of the README's table, with the clamp's linear loop
(review of milestone 2, R2) and the core_hot bench (R7).

## Design review of the plan

| # | Finding, in short | Covered by | Status |
|---|---|---|---|
| F1 | BBCC from A and C alone drags NB and PB toward VSTORE/2: forward junctions, parasitic npn/pnp | `pce.bulk_fwd_v` (row bulk_bias_pce), `clamp.bulk_fwd_v` (row bulk_bias_clamp); BBCC gates share the bridge's capacitively driven gates; the chain prints nb_max_v | met at every corner: pce worst 0.077 V (ff_hot), clamp worst 0.132 V (ss_cold); chain nb_max_v 6 mV at tt. The kit's p-well to deep n-well diode had to be written as its capacitance (docs/failures.md, 6a); milestone 2: bulk_bias_pce worst 0.118 V (ff_hot), bulk_bias_clamp worst 0.228 V (ff_hot, held start), CI run of commit 611dcbd. The planted fault bbcc_gate_wrong_leg (MB3's gate on the wrong leg) is not caught by bulk_bias_pce (0.161 / 0.175 / 0.206 V); at +5 dBm it reads 0.353 / 0.439 V (cold / held start, tt, scratch) and fails bulk_bias_clamp, which its fault entry does not name: a listed miss on signoff/pending (docs/failures.md, entries 33, 53 and 60) Closing: bbcc_gate_wrong_leg is caught by the own row bulk_bias_hot (bench core_hot, the core alone at +5 dBm with VSTORE held at the knee): 0.337 / 0.359 / 0.401 V planted against 0.158 / 0.172 / 0.222 V clean (ss_cold / tt / ff_hot); bulk_bias_pce 0.116 V and bulk_bias_clamp 0.225 V worst (ff_hot) (docs/failures.md, entry 62) |
| F2 | Differential-drive bridge conducts in reverse above 2 Vth and stalls VSTORE below the PG window | chain bench (rows chain_vstore, chain_pg_once, chain_pg_level); scratch sweep plain against capacitive gates (docs/failures.md, entries 1 to 3) | confirmed for plain gates (0.84 V into 35 kohm, scratch); closed at tt with capacitive gates: chain peak 1.50 V, 1.48 V under the MCU, one PG rise at 1.41 V. The chain runs at tt only in milestone 1 (scratch: 1.27 V under 40 uA at ff); milestone 2, the chain at every corner on the extracted core: peak 1.499 / 1.491 / 1.409 V (tt / ss_cold / ff_hot), one PG rise at 1.439 / 1.477 / 1.401 V, CI run of commit 611dcbd |
| F3 | A plain diode stack can't hold 1 uA at 1.4 V (ff_hot) and 1.3 mA at 1.85 V (ss_cold) | clamp_iv at tt, ss_cold, ff_hot; row vstore_clamp | clamp_iv met at all three corners (knee 1.58/1.57/1.59 V, 3.0/2.0/4.2 mA at knee + 0.2 V, 0.028/0.023/0.038 uA at 1.4 V); vstore_clamp met, worst 1.61 V (ss_cold). The plan's 30 nA control budget is missed at ff_hot (33.6 nA); milestone 2 (the clamp redrawn around a VREF comparator, docs/failures.md): clamp_iv knee 1.526 / 1.532 / 1.519 V, 7.0 / 4.7 / 9.7 mA at knee + 0.2 V, 0.037 / 0.024 / 0.075 uA at 1.4 V (tt / ss_cold / ff_hot), vstore_clamp worst 1.830 V (tt, held start), CI run of commit 611dcbd Closing, the linear loop: knee 1.525 / 1.525 / 1.521 V, vstore_1m5_v 1.559 / 1.560 / 1.557 V, 0.041 / 0.023 / 0.108 uA at 1.4 V, control 15.8 / 11.5 / 27.3 nA at 1.2 V (tt / ss_cold / ff_hot; within the 30 nA budget again), vstore_clamp worst 1.857 V (tt, held start) |
| F4 | VREF as I R is PTAT, as a bare Vgs spreads with Vth | vref bench at the 9 corner-temperature points; rows pg_rise, pg_hysteresis (and their mismatch rows) | systematic part met: VREF 0.5855 to 0.5954 V over the 9 points (+-5.0 mV against +-29.5 mV), pg_rise 1.093 to 1.112 V, hysteresis met with mismatch; mismatch part open: VREF sigma about 30 mV, pg_rise_mismatch 0.90 V at 3 sigma (ss_cold, 0 C), on signoff/pending |
| F5 | PG released on bias present, not on VREF ready, rises at 0.7 to 1.0 V on fast ramps | RDY from nano_ref gates pg_det (and, since the clamp bench found it, RDY checks the loop's current, not a timer alone); pg_ramp.vstore_at_rise_v (row pg_ramp_level); pg_burst counts a first rise below 0.98 V; chain.vstore_at_pg_v; vref_fast | met: pg_ramp_level worst 1.216 V (ff_hot), pg_response worst 118 us (ss_cold), chain 1.41 V |
| F6 | Unbypassed weak-inversion mirrors rectify the 1 MHz burst and shift VREF | bypass capacitors in nano_ref and pg_det; pg_burst.vref_shift_mv and spurious_edges (row pg_burst) | met: 0 spurious edges at every corner, VREF shift 0.30 to 1.04 mV |
| F7 | PG state undefined near VSTORE = 0; sign-change counting reads 3 or 4 edges | python/melrect/pgstate.py (dead band with memory, judged from 0.9 V); pytest: PG hovering at VSTORE/2 from 0 to 0.2 V, a ramp from exactly 0 V | pytest passes |
| F8 | Match tuned for the -5 dBm bridge misses -12 dBm at ss_cold | tuning sweep of Rt 1 to 5 kohm at ss, tt, ff (docs/match_sweep.md, python/melrect/match_sweep.py); rows pce and vstore_sensitivity at every corner | met: Rt = 4.5 kohm (the plan's 1 to 3 kohm left the chain short under the MCU); pce worst 42.3 % and vstore_sensitivity worst 0.569 V, both at ss_cold; milestone 2 (match retuned to the drawn core, CM 0.150 pF): pce 47.70 / 46.75 / 44.80 %, vstore_sensitivity 0.516 / 0.419 / 0.489 V (tt / ss_cold / ff_hot), CI run of commit 611dcbd; at ss_cold the 5 us deck ends on a shelf below the settled 0.579 V of a 16 us run (docs/failures.md, entry 54). CM 0.160 pF was tried for the chain at ff_hot and not kept: the sensitivity deck gave no settled value at ss_cold (entry 52) |
| F9 | abs(v(A) - v(C)) about 2.1 to 2.2 V at +5 dBm on 1.8 V devices | own row clamp_vdiff (clamp.vdiff_max_v <= 1.95 V) | open: the cold start at +5 dBm is met at every corner since stack B's foot is on before RDY (1.829 / 1.906 / 1.731 V, tt / ss_cold / ff_hot); the held start misses: 2.212 / 2.114 / 2.198 V (CI run of commit 611dcbd). An ideal clamp that holds VSTORE at 1.50 V still reads 2.075 / 1.983 / 2.002 V there (scratch, docs/failures.md, entry 59): the bridge's drops at +5 dBm, about 0.5 V just after the step, above a VSTORE at the knee, so the fix is the core's, not the clamp's (entry 51's cause is corrected by 59); on signoff/pending |
| F10 | pg_ripple and the model bench too slow for CI | pg_ripple sweeps 0.9 -> 1.3 -> 0.9 V at 1 V/ms with a 100 ns step (29 s a run); the model bench is not built (milestone 3) | pg_ripple within its 60 s; whole CI 38 min on 8 cores (plan: 45); the chain bench takes about 32 min (plan: 6) and the RF benches 2 to 6 min (plan: 3); model: pending; milestone 2: the whole CI 91 minutes on 8 cores (plan: 45), the chain 47 / 64 / 38 min at tt / ss_cold / ff_hot (its budget 15 min a corner; RDY and PG set its length: PG at 31.3 / 45.8 / 23.6 us); CI run of commit 611dcbd Closing: the whole CI 57.8 min on 8 cores (264.7 core-minutes of ngspice in the spec stage, table in the README), the chain 33.1 / 42.6 / 26.9 min (tt / ss_cold / ff_hot; budget 15) |
| F11 | pce_pct written as an integral of power | python/melrect/pce.py: time-average of v^2/R over whole cycles; pytest: known sine into a resistor on uniform, dense-then-sparse and sparse-then-dense steps | pytest passes |

## Second review of the plan (cases found by reading; nothing was simulated by the review)

| Case | In short | Covered by | Status |
|---|---|---|---|
| 1 | With the reference running and the foot off at 1.4 V, a step to +5 dBm drives VSTORE past 1.95 V long before the 30 nA control reacts | clamp's fast path (a VSTORE slope detector that kicks the foot on, stretched for the comparator to take over, with ratio-set hysteresis); bench clamp_step (a 1.5 mA Norton stand-in for the bridge); own row clamp_power_step | fixed in milestone 1 (1.868/1.882/1.860 V). Milestone 2: the hold is 1.414 V behind 10 kohm and vstore_max_v is printed only with RDY high and both feet off before the step (docs/failures.md, entry 55). The bench now runs 30 us after the step: the clamp lets go at the end of each ~7 us stretch at +5 dBm sustained and VSTORE peaks again every 3 to 7 us (entry 58, open): at tt 1.915 / 1.937 / 1.983 V with a max step of 20 / 1 / 0.5 ns, not converged (scratch runs of the final tree): the row misses at tt and stands on signoff/pending; ss_cold and ff_hot 1.888 / 1.929 V at 0.5 ns. A hold that kept the stretch running while the stack carries a large current removed those peaks, but it also held the power-up stretch (clamp_knee_mismatch failed in 4 of 30 samples in the CI run of commit 2ff6ce3) and was reverted (entry 58). From a level near the knee the same step passes 1.95 V at ff_hot (1.970 V from 1.482 V, scratch, entry 56), a part of the case no row judges: open Closing, met: the clamp is a linear shunt loop (review of milestone 2, R2): clamp_power_step 1.914 / 1.921 / 1.915 V (tt / ss_cold / ff_hot), converged (1.91441 V at tt with 0.5 and 0.25 ns max steps), VSTORE then held flat within 0.8 to 3.4 mV (own row clamp_settle_range); removed from signoff/pending (docs/failures.md, entries 63 to 70). The near-knee start of entry 56 was not rerun with the loop |
| 2 | Capacitively driven gates see about 2.5 V gate-drain, while the stress check reads only A to C | clamp bench's post prints gate_stress_v, the largest gate-drain, -source, -bulk voltage of every bridge and BBCC device; own row clamp_gate_stress <= 1.95 V | open: milestone 1 read 2.43 V at tt, 2.55 V at ss_cold (MP0 gate-drain). Milestone 2 (p gates on a replica bias, review M2): the chain is met (1.851 / 1.751 / 1.740 V, tt / ss_cold / ff_hot); the clamp bench's cold start 1.878 / 1.984 / 1.715 V, its held start 2.273 / 2.126 / 2.258 V (MN0/MN1 gate-drain, CI run of commit 611dcbd); on signoff/pending; attempts in docs/failures.md, entries 32, 49 and 51 |
| 3 | The clamp (and model) benches end before the VREF-controlled clamp takes over | not built: the held-start variant of the clamp bench (VSTORE held from a supply until RDY, then released into RF) | built in milestone 2: the clamp bench's held start (VSTORE held at 1.40 V from an ideal source until RDY, released into -5 dBm, then a 2 ns step to +5 dBm); both feet off at the step at every corner (CI run of commit 611dcbd; the post checks it since entry 60; see M3) |
| 4 | PG pulses high below threshold when VREF becomes ready | pg_det forces the comparator's decision (both stages) low until RDY, not only the output; bench pg_early (0 -> 0.95 V in 1 us, held 500 us); own row pg_early_quiet | fixed: 0 edges at tt, ss_cold, ff_hot |

## Review of milestone 1 (held on commit 2a66f92)

| # | Failing case, in short | Covered by | Status |
|---|---|---|---|
| M1 | Clamp runaway: RDY high, a 0.5 mV/ns charge slope kicked the reference's start-up, VREF followed VSTORE and the latched comparator held the foot off (6.2 V at tt) | clamp: a backstop that turns the foot on whatever VREF and RDY say; nano_ref: the start-up kick blocked after RDY; bench clamp_ramp (Norton ramps of 0.05 to 1 mV/ns into 540 pF and 1 Mohm after RDY, and a dip to 0.5 V) with own rows clamp_ramp and clamp_ramp_mismatch; planted fault: backstop removed | fixed at tt, ss_cold and ff_hot on the branch's runs (clamp_ramp vstore_max_v 1.728 / 1.744 / 1.716 V, first cut of the clamp at commit 7f62718); at tt with the knee at 1.525 V and copy 9 (VREF pulled to VSTORE): 1.803 V, and 6.27 V with the backstop removed (planted fault no_backstop caught, `signoff sim ... clamp_ramp --corner tt`, commit d23b20e). Every corner and 30 samples: CI run (README) Closing, with the linear loop: clamp_ramp 1.818 / 1.854 / 1.780 V, clamp_ramp_mismatch worst 1.8325 V (tt, sample 7), no_backstop caught (4.96 to 5.44 V); right after RDY the backstop, not the loop, catches the ramps (docs/failures.md, entry 67, open) |
| M2 | Capacitively driven gates overstress the 1.8 V devices in use: about VSTORE (1 + k/2) + drop (1 + k) | rect_core's gate drive redrawn (replica biases VBN and VBP fed from the crest, 0.2/0.3 pF coupling, 0.1 pF from each p gate to VSTORE); gate_stress_v printed by the chain (own row chain_gate_stress) and by the clamp bench over both of its phases (own row clamp_gate_stress) | open: the chain is met at every corner (gate_stress_v 1.851 / 1.751 / 1.740 V, tt / ss_cold / ff_hot); the clamp bench's cold start 1.878 / 1.984 / 1.715 V (ss_cold over by 34 mV), its held start 2.273 / 2.126 / 2.258 V (CI run of commit 611dcbd; MN0/MN1 gate-drain), on signoff/pending. An ideal clamp at 1.50 V reads 2.272 / 2.227 / 2.100 V in the held start (scratch, docs/failures.md, entry 59): at +5 dBm the stress stands about 0.5 V above VSTORE, so k, the p gates' bias and its settling after a power step, and the pfets' width are what is left to change; not attempted. Attempts: entries 32, 49, 51 and 59 |
| M3 | The clamp bench judges only the start-up stack; the VREF-controlled clamp held 1.71 V at 1.5 mA at ss_cold | the clamp bench's held start: settled at -5 dBm into 1 Mohm and 20 pF with RDY high, then a 2 ns step to +5 dBm; its figures the worst of both phases (rows vstore_clamp, bulk_bias_clamp, clamp_vdiff, clamp_gate_stress); clamp_iv's vstore at 1.5 mA | covered: the held start is built (hold from an ideal source at 1.40 V until RDY, release into -5 dBm, 2 ns step to +5 dBm) and its figures count; the post now prints no figure unless both feet' gates stay under 0.1 V over the 0.95 us before the step (pce.py --feet-off, docs/failures.md, entry 60; it passed on the CI run of commit 611dcbd at tt and on scratch runs of the final tree at every corner). Held-start peak 1.830 / 1.778 / 1.759 V (vstore_clamp met) from 1.449 / 1.368 / 1.386 V just before the step (tt / ss_cold / ff_hot); clamp_iv's vstore_1m5_v 1.528 / 1.534 / 1.519 V (CI run of commit 611dcbd). The -5 dBm level before the step is not settled: at this light load the core's bias runs away and VSTORE declines (entry 61, open) Closing, with the linear loop: held-start peak 1.857 / 1.805 / 1.788 V (tt / ss_cold / ff_hot), the post's feet-off check passed at every corner (entry 69) |
| M4 | VREF mismatch sigma about 30 mV moved PG and the clamp's knee | nano_ref's mirrors degenerated by resistors (docs/failures.md, entry 28); rows pg_rise_mismatch (locked) and own rows clamp_knee and clamp_knee_mismatch on clamp_iv's knee_v | met at every corner for PG (pg_rise_mismatch 1.040 to 1.170 V at 3 sigma over tt, ss_cold, ff_hot at 0 and 70 C, scratch full run of commit 3d27780); clamp_knee_mismatch 1.416 to 1.635 V at 3 sigma (30 samples at tt, where the sign-off runs mismatch), clamp_knee 1.526 / 1.532 / 1.519 V at tt / ss_cold / ff_hot; clamp_ramp_mismatch worst 1.815 V over 30 samples at tt, clamp_ramp 1.803 / 1.832 / 1.755 V at tt / ss_cold / ff_hot (CI run of commit 611dcbd) Closing, with the linear loop: clamp_knee_mismatch 1.438 to 1.607 V at 3 sigma (30 samples, tt), sigma 28.2 mV (entry 68) |
| M5 | PG pulsed to 0.28 V at VSTORE 0.5 V in the chain's cold start; PG had no load | the MCU pin's 5 pF on PG in the MCU model (tb/lib/mcu.spice); pg_low_ratio printed by the chain and pg_ramp; own rows pg_low and pg_low_ramp (<= 0.3) | fixed: with the pin load the chain reads 0.0002 (tt) and 0.0004 (ff_hot); pg_ramp read 0.386 at ff_hot, fixed by an lvt output nfet in pg_det (0.0085; docs/failures.md, entry 34) |
| M6 | The chain ran at tt only | chain rows (chain_vstore, chain_pg_once, chain_pg_level, chain_gate_stress, pg_low, chain_rdy_held) at every corner | met: the chain at every corner on the extracted core: peak 1.499 / 1.491 / 1.409 V (tt / ss_cold / ff_hot; ff_hot met with 9 mV since stack B's foot is on before RDY, docs/failures.md, entries 49 and 52), PG once at 1.439 / 1.477 / 1.401 V (31.3 / 45.8 / 23.6 us), gate stress 1.851 / 1.751 / 1.740 V, pg_low 0.0002 / 0.0002 / 0.0004, rdy_falls 0 (CI run of commit 611dcbd) Closing (CI run of commit 8537977, the linear loop, KLU): peak 1.4997 / 1.4836 / 1.4120 V, PG once at 1.465 / 1.477 / 1.403 V, gate stress 1.853 / 1.743 / 1.744 V, pg_low 0.0002 / 0.0002 / 0.0004, rdy_falls 0 |
| M7 | Run time: chain 32 min, make sim 48 min | RDY sooner (docs/failures.md, entry 29); the chain ends 20 us after PG's rise instead of at a fixed 65 us; 10 um fingers in the drawn core (entry 31); make sim runs its benches side by side | open: the chain took 47 / 64 / 38 min at tt / ss_cold / ff_hot in the CI run of commit 611dcbd (budget 15 min a corner; 41.3 / 55.7 / 33.6 us simulated, RDY later with both stacks on before it), the whole CI 91 minutes (plan: 45); `make sim` on a fresh clone 46.5 min (commit 0a5c5cd, partly alongside a CI run; plan: 20), bound by the chain at tt (docs/failures.md, entry 35) Closing: the chain 33.1 / 42.6 / 26.9 min (tt / ss_cold / ff_hot, KLU; RDY at 26.9 us at tt), the whole CI 57.8 min on 8 cores (plan: 45; the architecture's revised budget 90), `make sim` 33.9 min on a fresh clone (budget 20): still open |
| M8 | The 44 Mohm VBN feed is about 10,000 um2 of poly | the feed replaced by a crest detector and replicas (entry 32); signoff/rect_core.toml: DRC, LVS, pex and area | met: rect_core drawn in 17,562 um2, DRC (KLayout and Magic) and LVS clean (`signoff run signoff/rect_core.toml`, commit 7f272e1). Found in milestone 2, open: the crest-fed bias runs away at -5 dBm into a light load (1 Mohm and 20 pF): VSTORE overshoots to 1.59 V after the RF turns on, falls to 0.76 V with the feet off as VBP sinks 0.2 to 0.3 V under VSTORE, RDY falls, and VSTORE sits at 1.146 V with RDY low (tt only, scratch run to 92 us; docs/failures.md, entry 61); no row judges it yet |
| M9 | RDY not held: five rises and falls in 1.9 us at ss_cold as VSTORE climbed after the foot let go | RDY latched, reset only by a brown-out (entry 29): VSTORE under the reference's minimum, or (entry 135) the multiplier carrying no current; rdy_falls printed by clamp_ramp, the clamp bench's held start and the chain; own rows rdy_held and chain_rdy_held (max 0) | fixed: rdy_falls 0 in vref_slope, in clamp_ramp at tt, ss_cold, ff_hot (branch runs) and in the chain at tt and ff_hot; rows rdy_held, rdy_held_clamp and chain_rdy_held in the CI run |

## Review of milestone 2 (held on commit 1d10cbd)

Its repairs were milestone 3's first part; this table says what stands after it. Figures marked
"milestone 3" are from the CI run of commit 76bce61 (`bash .ci/run` on a clean clone with an
empty HOME and a read-only copy of the shared folder beside it: rc 0 in 86 min on 8 cores: SIGNOFF PASS rect_core; SIGNOFF OPEN melrect, its six misses on signoff/pending; faults four of four caught; pytest 46 passed), the run of the README's
table and of docs/datasheet.md; other runs are named beside their figures. Runs named "core_hot"
are `signoff sim signoff/melrect.toml core_hot --corner C` on commit 1eec92d, the fault's in a copy
with tests/faults/bbcc_gate_wrong_leg.patch applied and `make layout` rerun.

| # | Failing case, in short | Covered by | Status |
|---|---|---|---|
| R1 | The MCU asleep at -5 dBm: the rail stops 0.09 to 0.13 V under the knee, and after another history the crest-fed bias runs away and VSTORE collapses to the start-up stacks' 1.15 V with RDY low | bench sleep (tb/sleep.sp, python/melrect/sleep.py; from its operating point held at 1.40 V with the RF off (entry 137), -5 dBm under the hold for 3 us, released into 1 Mohm and 20 pF for 15 us), own rows sleep_min, sleep_level, sleep_rdy_held, sleep_gate_stress, every corner | open: milestone 3 on the crest-fed core: sleep_min 1.4273 / 1.3912 / 1.3894 V, sleep_level 1.4305 / 1.3946 / 1.3923 V (tt / ss_cold / ff_hot, limits 1.40 and 1.45 V), sleep_rdy_held 0 at every corner (met), sleep_gate_stress 2.139 / 1.977 / 1.911 V (limit 1.95 V). A bounded bias (a resistor-set replica current, XRB 8 Mohm, no loop through the legs, 250 kohm gate feeds; docs/failures.md, entries 79 to 85) was built, drawn and compacted (entry 86: SIGNOFF PASS rect_core, core_pce 46.84 / 46.13 / 41.66 %, 11,812 um2), merged, and taken out again: its extracted resistor units and the bridge's relaxation with the RF off made the benches' runs 1.6 to 2 times as long, over the CI's limit (entry 97). All four rows on signoff/pending. Attempt of 2026-12-26 (docs/failures.md, entries 101 to 107): the resistor-set bias with 1 Mohm feeds, XRB as 11 units of 109 um and the feeds as 2 units of 75 um (19 extracted res_xhigh_po units against the crest-fed core's 24; commit 5e7d8ed, DRC and LVS clean, 20,060 um2). `signoff sim signoff/melrect.toml sleep --corner tt --out build/sim/sleep-tt-E` (drawn rect_core extracted; clamp, nano_ref, pg_det schematic): sleep_min 1.4864 V, sleep_level 1.5033 V, sleep_rdy_held 0 (met), sleep_gate_stress 2.029 V (missed: the RF's 20 ns turn-on under the hold, MN0 gate-drain at 50.0005 us; 1.837 V once released; R3's n-gate clip). Scratch sleep proxy (core alone, extracted): 1.547 / 1.581 / 1.449 V (tt / ss_cold / ff_hot; ff_hot at reltol 1e-4, 1.416 V at the benches' 1e-3: entry 101). Not run: the sleep bench at ss_cold and ff_hot, the CI run. Open Merged (session of 2026-12-26): the resistor-set core, drawn with 19 extracted resistor units and compacted (13,171 um2; docs/failures.md, entries 101 to 108, 117 to 119); its benches cost as the crest-fed core's at the same reltol (entry 107). CI rehearsal of commit 4a4bead (the sleep bench then at reltol 1e-4): sleep_min 1.4717 / 1.4997 V, sleep_level 1.5031 / 1.5219 V, sleep_rdy_held 0 / 0, sleep_gate_stress 1.986 / 2.006 V (tt / ss_cold); ff_hot timed out in 60 min at 1e-4 (entry 129); `signoff sim ... sleep --corner ff_hot` on commit fefa8e3 (1e-4): 1.4376 / 1.4382 V, 0, 2.011 V. The bench is back at reltol 1e-3 for its cost (entry 129); at ff_hot on commit 0076755: sleep_min 1.4171 V (met), sleep_level 1.4186 V, rdy_falls 0, gate stress 2.087 V: sleep_level and sleep_gate_stress on signoff/pending. The gates' clips (R3) met all four rows at tt on their own drawing (entries 120 to 127). Session of 2026-12-26, fifth: the clips merged and drawn into the compacted core (commit 3783385, 14,259 um2, entry 130); `signoff sim signoff/melrect.toml sleep --corner C -j 1` on it: sleep_min 1.4932 / 1.5195 / 1.4236 V, sleep_level 1.5009 / 1.5209 / 1.4257 V, rdy_falls 0 / 0 / 0, gate stress 1.8873 / 1.9008 / 1.8134 V (tt / ss_cold / ff_hot, reltol 1e-3): sleep_gate_stress met at every corner and off signoff/pending; sleep_level missed at ff_hot only (on signoff/pending). In part Session of 2026-12-27, second: the bench starts from the operating point under the 1.40 V hold with the RF off (entry 137); CI rehearsal of commit 89989ad: sleep_min 1.5105 / 1.5084 / 1.4268 V, sleep_level 1.5140 / 1.5242 / 1.4281 V, rdy_falls 0 / 0 / 0, gate stress 1.9195 / 1.8596 / 1.9651 V (tt / ss_cold / ff_hot): sleep_level and now sleep_gate_stress missed at ff_hot (MN0's gate-drain at the RF's turn-on from the settled start; 1.8125 V with the earlier start), both on signoff/pending. Open |
| R2 | Sustained +5 dBm: the bang-bang clamp saw-tooths past 1.95 V (clamp_power_step 1.983 V at tt, 0.5 ns step, not converged) | the clamp as a linear shunt loop (an OTA on TAP against VREF drives the feet's common gate, a capacitor from VSTORE adds a proportional term, the tail boosted by a copy of the stack's current; RDY low, the fast path and the backstop pull the gate up and hand it back on; 47 devices, from 83); clamp_step over 30 us (row clamp_power_step) and VSTORE's range over its last 10 us (own row clamp_settle_range <= 0.05 V); clamp_ramp, the knee rows and the backstop fault kept | met (closing CI run, and the same figures in the milestone-3 run): clamp_power_step 1.914 / 1.921 / 1.915 V, converged (1.91441 V at tt at 0.5 and 0.25 ns max steps), clamp_settle_range 2.0 / 0.8 / 3.4 mV (tt / ss_cold / ff_hot). Not met, targets of the plan: 1.80 V (the first peak is the fast path's, as before); open: right after RDY the loop is slow and the backstop catches clamp_ramp's ramps (entry 67); the held start's figures rose 25 to 30 mV (entry 69) |
| R3 | At +5 dBm the bridge's own drops and the n gates' trough overstress it whatever the clamp does | rows clamp_gate_stress and clamp_vdiff (clamp bench; its held start's case is now the clamp's overrides off before the step, `pce.py --idle`, since a sleeping core may sit at the knee); core_hot prints vdiff_max_v and gate_stress_v of the core alone | open: milestone 3 (the core unchanged): clamp_vdiff 2.236 / 2.140 / 2.225 V, clamp_gate_stress 2.291 / 2.150 / 2.284 V (tt / ss_cold / ff_hot). An RF limiter (an nfet across A and C driven by a copy of the shunt's current) was built and run beside the project, on the schematic core: it settles the sustained +5 dBm state at tt and ss_cold (last 0.25 us: gate stress 1.855 / 1.842 V, vdiff 1.763 / 1.788 V), leaves the first 30 ns after the step and the RF's turn-on over 1.95 V, and saw-tooths at ff_hot (VSTORE 1.01 to 1.75 V) in three drives; not merged (docs/failures.md, entries 87 to 96). The n gates' trough clip is not built Session of 2026-12-26 (attempts 6 and 7, not merged): the limiter with its copy taken from the clamp amplifier's output settles at all three corners, no saw-tooth, but the rows' worst figures are the RF's turn-on and the first 0.25 to 0.75 us after a step (tt 2.275 V, ff_hot 2.250 V, schematic; docs/failures.md, entries 111 to 114); the gates' clips (diode-connected lvt nfets from VBN to the n gates, pfet_01v8 from VBP to the p gates, 0.5 pF reservoirs) met all four sleep rows at tt with pce 47.1 % on their own drawing, and core_hot's gate stress 1.927 V (vdiff 1.954 V) (entries 120 to 127), kept on branch r3-clip because they came after this session's CI run had started. CI rehearsal of commit 4a4bead (the resistor-set core, no clips): clamp_vdiff 2.225 / 2.274 / 2.254 V, clamp_gate_stress 2.286 / 2.275 / 2.339 V (tt / ss_cold / ff_hot); core_hot vdiff 1.971 / 1.941 / 2.020 V, gate stress 2.058 / 1.981 / 2.169 V. Session of 2026-12-26, fifth: the gates' clips merged into the compacted core (commit 3783385, entry 130); `signoff sim signoff/melrect.toml BENCH --corner C -j 1` on it (tt / ss_cold / ff_hot): clamp_gate_stress 2.2249 / 2.1757 / 2.1966 V, clamp_vdiff 2.2836 / 2.2538 / 2.2441 V (both missed, on signoff/pending), vstore_max 1.8696 / 1.8632 / 1.7994 V; core_hot gate stress 1.9246 / 1.8879 / 1.9871 V, vdiff 1.9536 / 1.9307 / 1.9885 V; sleep_gate_stress met at every corner; pce 47.016 / 46.192 / 42.188 %. The RF limiter stays unmerged (too slow for the turn-on and the first microsecond after a step, entry 114). Open Session of 2026-12-27, second (the clamp bench's held run from the operating point, entry 137), CI rehearsal of commit 89989ad: clamp_gate_stress 2.2288 / 2.1901 / 2.2113 V, clamp_vdiff 2.2843 / 2.2592 / 2.2552 V, vstore_max 1.8720 / 1.8803 / 1.8236 V (tt / ss_cold / ff_hot); sleep_gate_stress 1.9651 V at ff_hot at the RF's turn-on (on signoff/pending). Open |
| R4 | Low-power harvest weaker; sensitivity at ss_cold read on a shelf (0.419 V at 5 us, 0.579 V settled at 16 us); -10 dBm cold start stalls at 0.737 V at ff_hot | the sensitivity bench runs until VSTORE has settled (mean over 0.5 us against the 0.5 us ending 2 us earlier, < 0.5 %, checked every 1 us from 5 us to 30 us; a run that has not settled writes no raw file); the datasheet's lowest cold-start power per corner (the model's charge-up of 10 nF, bisection) | open: milestone 3: vstore_sensitivity 0.51678 / 0.41915 / 0.48766 V, settled by the rule at 8 / 5 / 5 us: the rule passes ss_cold's shelf (it is flat over 2 us while VBN creeps), so the row still reads the shelf; adding VBN's drift to the rule was started in a scratch copy and stopped before it ended (not measured). The bounded bias of R1, which reached 0.483 V at ss_cold at 5 us on the extracted base (entry 83), was taken out (entry 97). The model's lowest cold-start power is in docs/datasheet.md; the one-off transistor chain at -10 dBm at ff_hot was not run Session of 2026-12-26: the rule also waits for VBN (< 0.5 %, entry 109: on the crest-fed core ss_cold then settles at 16 us, 0.5797 V); the bench at reltol 1e-4 (entry 128: at 1e-3 the resistor-set core's ff_hot run swung 0.455 to 0.470 V to the 30 us cap in the CI rehearsal of commit 4a4bead, a residual of the simulator; at 1e-4 flat at 0.4408 V); `signoff sim signoff/melrect.toml sensitivity --corner C -j 1` on commit 31c4e79: tt 0.50276 V (7 us), ff_hot 0.44089 V (5 us), ss_cold 0.57027 V (19 us): met at every corner; the rehearsal at 1e-3 read tt 0.51966 V (7 us) and ss_cold 0.58404 V (11 us). The one-off chain at -10 dBm at ff_hot (entry 110): the crest-fed core stalls at 0.750 V and the resistor-set core at 0.736 V, RDY never rises: the clamp's start-up stacks draw 18 uA at RDY's 0.81 V at ff_hot (the datasheet's transistor table: the harvest at each fitted power against the clamp's draw before and after RDY); the model's lowest cold-start power per corner in the datasheet. Open: the -10 dBm cold start at ff_hot (the start-up stacks' draw before RDY) |
| R5 | CI 91 of its 120 minutes before the model exists; make sim 46.5 min | CI time and core-minutes in the README (python/melrect/runtimes.py, printed by `.ci/run`) | in part: milestone 3: the CI run: rc 0 in 86 min on 8 cores: SIGNOFF PASS rect_core; SIGNOFF OPEN melrect, its six misses on signoff/pending; faults four of four caught; pytest 46 passed; levers taken: the chain ends 4 us after PG (was 10), KLU on the chain and the model bench, rect_core's and melrect's sign-offs side by side, `make sim` without the chain and the held-start benches (`make chain` for the chain): 11.6 min on a fresh clone of commit 44ba717 with an empty HOME (budget 20, met). Over the 90-minute budget: the model's 30 runs cost 7.3 to 10.2 min each (249.1 of the run's 590.6 core-minutes; the chain 89.3, sleep 77.0, clamp 59.4), and signoff started the chain only after them, so the spec stage took 82 min Session of 2026-12-26: the CI rehearsal of commit 4a4bead took 113 min (rc 2: SIGNOFF FAIL melrect, entry 129), 674.1 core-minutes: model 229.0, sleep 100.8 (at reltol 1e-4, ff_hot timed out at 60 min), chain 97.7, sensitivity 75.7 (ff_hot to the 30 us cap at 1e-3), clamp 60.4; since then the sleep bench is back at 1e-3 (26 min at tt in the run of 76bce61), sensitivity at 1e-4 settles at 7 / 19 / 5 us, pce runs 4 us. Over the 90-minute budget in the rehearsal; the next CI run is the check. `make sim` (tt only) not timed again. Session of 2026-12-26, fifth: the CI rehearsal of commit c53cf4f (`bash .ci/run` on a clean clone, empty HOME, 8 cores, nothing else running) took 86 min, rc 0: 591.5 core-minutes (model 245.3, chain 87.2, sleep 70.4 at reltol 1e-3, clamp 56.5, sensitivity 36.5 at 1e-4); the 90-minute budget met, the plan's 75 not; `make sim` on a fresh clone of commit 7e78997 with an empty HOME: rc 0 in 13 min (budget 20). In part Session of 2026-12-27: the CI rehearsal of commit db9523f (the same way) took 129 min, rc 0, over the 120-minute limit: 922.6 core-minutes (model 379.3, chain 135.4, sleep 107.4, clamp 82.8, pg_outage 14.8), every bench about 1.5 times as long as in the rehearsal of commit c53cf4f; the chain (57.5 min at ss_cold) starts after the model's runs and ends the run. Open Session of 2026-12-27, second: the landing of commit 9fbe5e1 did not finish within CI's 120 minutes. Taken (entry 137): the held starts of the model, sleep and clamp benches from the operating point with a plain 55 ps max step (the guard rejected about a quarter of the time points), KLU on six more benches where it read the same figure, and the chain in its own configuration run beside melrect's from the start. CI rehearsal of commit 89989ad: rc 0 in 109 min (spec stage 103 min, faults 5.7 min); SIGNOFF OPEN melrect (32 of 37, the five misses on signoff/pending), SIGNOFF PASS melrect_chain, SIGNOFF PASS rect_core, faults four of four, pytest 49. Under the 120-minute limit by 11 min, over the 90-minute budget: the cores were nearly all busy throughout, so the total work sets the time. `make sim` on a fresh clone of commit fb462b6 with an empty HOME: rc 0 in 17 min (budget 20). The held starts from an operating point replace the product's own path from 0 V in those three benches (entry 137, not mended); the run-time table counts wall minutes with waits, not core-minutes. Open |
| R6 | A fresh clone's `make layout` and `make sim` fail without build/venv | the Makefile makes build/venv from requirements.txt as a prerequisite of layout, tables, pytest and match-table (sim and plots through layout); `.ci/run` calls `make venv` | fixed: `make venv layout` on a fresh clone of commit 1eec92d with an empty HOME made the venv and the GDS (18 s); on fresh clones of commit 8537977 `make sim` and `.ci/run` (which calls `make venv`, then `make test`) each made build/venv themselves |
| R7 | The BBCC fault is a listed miss at -5 dBm | bench core_hot (rect_core alone behind the match at +5 dBm into 1 Mohm and 20 pF, VSTORE held at the knee, 1.52 V, through 10 ohm; 2.5 us, about 2.5 to 4 min a corner), own row bulk_bias_hot (<= 0.3 V); the fault's entry aimed at it | fixed: clean 0.172 / 0.158 / 0.222 V, with the fault 0.359 / 0.337 / 0.401 V (tt / ss_cold / ff_hot, core_hot runs); caught in the closing CI run's fault stage (bulk_bias_hot, 3 of 3 corners outside); milestone 3: caught again (bulk_bias_hot, the fault stage's four of four) |
| R8 | The extractors import each other (pce.py and pgstate.py) | python/melrect/measures.py holds the logic-state thresholds, gate_stress, rdy_falls and mean_over; pce.py, pgstate.py and sleep.py import it and not each other; pytest | fixed (the imports): pytest 46 passed. Open (the compaction): the core compacted to 11,812 um2 with R1's redraw (entry 86) went out with that core (entry 97); the drawn core is 17,562 um2 again. 2026-12-26: the redraw for R1 (commit 5e7d8ed) is 20,060 um2 (the feeds' 75 um units rise above the north row; 13,755 um2 with 25 um units, commit 5c40bd6, whose 35 res units cost 1.4x an iteration: docs/failures.md, 104). Compacted (docs/failures.md, entries 117 and 118; commit fd51c90): the feeds in two mirror columns outside the DC blocks, 13,171 um2 (under 17,562), 19 res_xhigh_po units, legs A / C 171.5 / 171.4 fF as before; `signoff run -j 2 signoff/rect_core.toml` on the extracted core: SIGNOFF PASS, core_pce 48.12 / 46.47 / 42.42 % (tt / ss_cold / ff_hot). Fixed (compaction, to what this floor plan allows; not back to 11,812) CI rehearsal of commit 4a4bead: SIGNOFF PASS rect_core, rect_core.area_um2 13,171 |
| R9 | The model bench as planned would judge the clamp's fast path | the model bench (python/melrect/model_bench.py, command bench `model`): the source comes on under the hold at the model's VSTORE, the hold's conductance then falls geometrically from 0.1 S to 1 uS over 2 us; the window is refused if k2b or bkb is low while RDY is high | met as a rule: milestone 3, no window of the 30 runs was refused for the fast path or the backstop |
| R10 | A model run cannot fit 6 min as planned | the model bench: the model first (its settled VSTORE), transistor level from its operating point held there with the RF off (the reference settled; entry 137), 55 ps steps throughout, KLU (entry 72), judged over the last 1 us >= 3 x 20 kohm x 45 pF after the release, counted only if VSTORE, VBN and VBP drift < 0.5 % | open: milestone 3: 7.3 to 10.2 min a run; error_ratio met at 18 of 30 corner-powers (0.05 to 0.85; <= 0.5 at 13), missed at tt -12 dBm (1.308), ss_cold -12 dBm (2.140), ff_hot -8 dBm (4.819), refused at 9. The start is fair only once R1 leaves the core one settled level: on the crest-fed core the runs at -8 dBm (every corner), -6 dBm (ss_cold) and -10 dBm (ff_hot) drift away from the held level, VBN and VBP with them (the light-load runaway of R1), and several near the knee drift by 0.7 to 2 % in VBN; model_accuracy is on signoff/pending Session of 2026-12-26, the resistor-set core (R1) and its refitted cards (commit 0ec74d2), CI rehearsal of commit 4a4bead: error_ratio met at 26 of 30 corner-powers (tt -12 dBm 0.655, was 1.308; the nine windows refused for drift on the crest-fed core now judged but two), missed at ss_cold -12 dBm (2.266: the held start settles at 0.631 V, the model 0.489 V; the cold start settles at 0.58 V) and ff_hot -8 dBm (4.537: RDY fell after the release and the start-up stacks held VSTORE at 0.611 V, where the model's RDY stays high), refused at tt -10 and ff_hot -10 dBm (VSTORE and VBP drift 2 to 4 %, RDY low); 5.8 to 10.1 min a run. The model bench runs at the project's reltol 1e-3: at ff_hot the gate nodes' residual (docs/failures.md, entries 101 and 128) may move its transistor figures; not rerun at 1e-4. model_accuracy stays on signoff/pending. Session of 2026-12-26, fifth: the core with the gates' clips, cards refitted at commit 3783385; CI rehearsal of commit c53cf4f: error_ratio met at all 27 judged corner-powers (worst 0.584, ss_cold -12 dBm; 2.266 before), no value at tt -10, ff_hot -10 and ff_hot -8 dBm (windows refused for drift; run on in scratch copies, tt -10 dBm settles at 0.675 V against the model's 0.784 V, and at ff_hot -8 dBm the top delivers 22 uA at 0.897 V where the model gives 45 uA, though the cards follow the core's own forced I-V there within a few uA: docs/failures.md, entries 131 to 133); held start against cold start at -12 dBm: 71 / 51 / 25 mV apart (tt / ss_cold / ff_hot, docs/model.md); model_accuracy on signoff/pending. Open Session of 2026-12-27, cards refitted at commit 44f8b50 (the reference's fix; harvest unchanged), CI rehearsal of commit db9523f: met at 27 (worst 0.576, ss_cold -12 dBm), missed at tt -10 dBm (1.644, now judged), refused at ff_hot -10 and -8 dBm (run on in scratch copies: 1.56 and 5.04); model_accuracy stays on signoff/pending. Session of 2026-12-27, second: transistor level from the operating point under the hold (entry 137); CI rehearsal of commit 89989ad: met at 26 (worst 0.495, ss_cold -12 dBm; tt -10 0.199, ff_hot -10 0.035, ff_hot -8 0.040), no value at tt -12, ss_cold -10, ss_cold -4 and ff_hot -12 dBm (refused for VBP's drift, 0.57 to 0.98 %); model_accuracy stays on signoff/pending. |

## Found after milestone 3

| # | Failing case, in short | Covered by | Status |
|---|---|---|---|
| O1 | A fast outage (VSTORE to 0 V in 1 us, held 100 us or 1 ms) left RDY latched: VREF dead, PG high | bench pg_outage, rows outage_* | fixed (failures 134, 135): met, every corner, 0 to 70 C |
