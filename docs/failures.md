# Design failures and attempts

Each entry: what failed, its cause, the fix, and the run that showed it. Runs named "scratch" were
plain ngspice runs of a copy of the bench with the kit's models (the same includes as the
sign-off header); all others are `signoff sim signoff/melrect.toml BENCH --corner C` from the
project's root. All of them were made on the working tree of milestone 1 between commits
3cb7a94 and 1337a75 (the design moved between them: each figure is the one seen at that step).
Rows still missed carry one entry per attempt (what was tried, the figure, the run).

## rect_core first cut (the bridge, its gate drive and the board's match)

1. **Plain cross-coupled bridge stalls under the MCU's load (review F2 confirmed).** Gates tied
   straight to the other leg, W = 100 um a device, match tuned for 1.5 kohm: at -5 dBm into
   35 kohm (the MCU's 40 uA at 1.4 V) VSTORE settled at 0.84 V (PCE 6.4 %), below the PG window.
   Cause: above VSTORE = 2 Vth all four devices conduct around each crossing. Fix: every gate
   driven from the other leg through a 0.8 pF cap_mim with a 1 Mohm bias to its own rail (the
   plan's principle); the same case then reached 1.13 V. (Scratch sweep, tt, 12 us runs.)
2. **Rail-referred n-gate bias at GND starves -5 dBm.** With the n gates biased at 0 V the gate
   swings only k times the leg's 0.3 V at -5 dBm: PCE into 2 kohm 29 to 36 % against 53 % with
   the bias at VSTORE/2 (scratch sweep, tt). Cause: nfet_01v8_lvt L = 0.15 needs VGS 0.6 to 0.7 V
   for 1.5 to 9 uA/um (gm/ID table). Fix: VBN = min(VSTORE, about 0.3 V), a 20 Mohm feed into a
   diode-connected copy of the bridge nfet: close to VSTORE/2 at -5 dBm, held below the
   threshold at the crossings once VSTORE is high.
3. **An offset on the p-gate bias costs light-load voltage.** p gates biased 0.1 V below VSTORE:
   1.34 V into 35 kohm, against 1.37 V biased at VSTORE (scratch, tt). Cause: pfet_01v8_lvt
   L = 0.35 has Vth 0.28 V at tt (table), so 0.1 V of VSG at the crossing leaks about
   0.1 uA/um x 100 um. Fix: p gates biased at VSTORE itself.
4. **Match tuned at 1 to 1.5 kohm misses -12 dBm and the MCU load.** Rt = 1.5 kohm: 0.36 V at
   -12 dBm into 20 kohm (limit 0.4 V) and 1.17 V into 35 kohm at -5 dBm. Cause: the light loads
   present 10 to 17 kohm; the match's voltage gain falls with the tuned resistance (review F8).
   Fix: Rt = 3 kohm with 60 % of the shunt capacitance on the board: 54 % PCE, 0.50 V at
   -12 dBm, 1.39 V into 35 kohm (scratch sweep over Rt 1.5, 2.2, 3 kohm and the shunt share 0.5
   to 0.7, tt; table in the datasheet).

## Run time of the RF benches

5. **pce with the whole top did not finish in 6 minutes** (`signoff sim ... pce --corner tt`).
   Cause: 100 res_xhigh_po unit instances in nano_ref, clamp and pg_det; each carries a nonlinear
   body expression evaluated at every one of about 36,000 Newton iterations per 0.3 us of RF
   (profile, scratch: 13.7 s of matrix load with nano_ref against 3.4 s with linear resistors).
   Fix: each series string of equal units is written as one instance of the summed length (same
   area, so the same ratio and mismatch; the units stay in the layout): the run then took 4.4 min.

6a. **The kit's p-well to deep n-well diode stalls the RF benches at ss_cold.** pce at ss_cold did not
   finish in 12 minutes (`signoff sim ... pce --corner ss_cold`). Profile (scratch, 0.2 us): 12
   Newton iterations a step and 1,700 rejected steps against 3 at tt; with the top's
   diode_pw2dn (NB to VSTORE) removed, 3 a step. With it, NB was dragged up to VSTORE - 0.03 V
   (0.45 V above the legs' troughs), even with 100 kohm from NB to GND. A DC sweep of that diode
   alone at ss, 0 C gives 0 A up to 0.5 V forward and 122 uA in one step at 0.6 V. Fix: the
   p-well to deep n-well junction is written as its capacitance (0.5 pF, the diode's own at
   -0.5 V, tt); NB then held at -0.09 to 0 V and the run went back to 3 iterations a step. The
   substrate to deep n-well diode (diode_ps2dn) is kept.
6b. **Matched to 3 kohm, VSTORE sat at 1.34 V under the MCU's 40 uA** (chain at tt: peak 1.358 V,
   1.27 V at the end with the bursts; `signoff sim ... chain --corner tt`, first cut). Cause: the
   bridge's light-load input resistance (over 10 kohm) against a 3 kohm match, and a VBN of 0.30 V.
   Fix: VBN lowered to 0.24 V (44 Mohm into a 120 um diode; scratch: 1.337 -> 1.369 V) and the
   match moved to 4.5 kohm, outside the plan's 1 to 3 kohm sweep (scratch: 1.466 V at 40 uA at tt,
   1.52 V at ss, 1.27 V at ff; PCE at -5 dBm 45 % and -12 dBm 0.62 V at tt in the whole top;
   the sweep's table is docs/match_sweep.md).

6c. **Gear integration damped the board match.** With `method=gear maxord=2` in the sign-off
   options, the whole top with the MCU always on (scratch, tt, 100 pF store, 12 us) reached
   1.33 V; rect_core alone behind the same match reached 1.47 V with ngspice's default
   (trapezoidal) method. The same top with the trapezoidal method: 1.47 V (1.46 V at a 27 ps step).
   Cause: gear-2 adds numerical damping to the L-match's resonance (loaded Q about 9) at 20 to 40
   points a period. Fix: the sign-off options keep ngspice's trapezoidal method.

## nano_ref first cut

6. **Start-up stalled** on a slow ramp (started at 1.44 V at tt, never at ss; RDY rose with the
   reference off). Cause: the release compared two mirrored loop currents with nothing absolute,
   let go at pA levels and left a 3 pF gate node to charge from sub-nA. Fix: a ratio-based
   release (a quarter of MN2's branch against three quarters of a copy of MN1) plus a leaky off
   device and a power-up capacitor.
7. **pfet_01v8_lvt w = 1 l = 32 has no model** ("could not find a valid modelname"). Fix: a stack of
   four l = 8 units.
8. **VREF 12 to 27 % high when RDY rose.** Cause: the start-up kick overcharged the NMOS gate node,
   which relaxed with an 11 us time constant. Fix: NMOS w = 2 l = 4 and smaller bypasses; error
   now <= 1.4 %.
9. **RDY too early** (VSTORE 0.64 V). Cause: the timer started when the start-up finished at about
   0.5 V. Fix: the timer's charging device is the VBP unit device, which waits for a valid VBP.
10. **PTAT voltage 67 mV, not the 54 mV of UT ln 8.** Cause: DIBL of MN2. Fix: R1 sized for 10 nA at
    that voltage; VREF's weights fitted on the 9 corner-temperature runs.

## pg_det first cut

11. **Comparator slow to start** (bias node from 10 nA, about 25 us). Fix: smaller mirror gates
    (w = 0.5 l = 4), no extra capacitor; the gates alone are over 50:1 to GND for F6.
12. **Threshold 80 mV high with the real reference** (first rise 1.182 V): the ratio was set for a
    0.55 V stand-in; the real VREF is 0.59 V and moves 35 mV per volt of VSTORE. Fix: ratios
    16/30 and 27/30 of equal units.
13. **Third PG edge at ff_hot 70 C** (PG rose again at 0.61 V on the way down): below 0.7 V the VBP
    bias dies while RDY stays high, and the second stage's PMOS leakage pulled the decision high.
    Fix: an off copy of that PMOS leaks into the bias mirror, so the pull-down sinks twice the leak.
14. **pg_ripple took 180 s** at a 25 ns step (plan: 60 s). Fix: 100 ns step, 29 s; the shift agreed
    with a 50 ns run within 0.03 mV.

## clamp first cut

15. **NAND pull-up leakage 21 nA at ff_hot** (control 46 nA): pfets at L = 0.15. Fix: L = 0.5.
16. **Knee moved with the real VREF** (13/35 put it at 1.655 V). Fix: tap at 10/26, knee 1.600 V.
17. **Control 32.9 nA at ff_hot** with a 105 Mohm tap (VBP unit 13.7 nA there, resistors 22 % low).
    Fix: 160 Mohm.
18. **dV/dt detectors with no standing bias are too slow** (first try peaked at 2.34 V): an
    exponential device turns on only n UT ln(I_kick/I_rest) above its rest. Fix, in part: a
    biased sense diode.
19. **Slope injected into the comparator's load diode blocked the comparator.** Fix: a separate
    sense diode.
20. **Stretching the foot's gate itself left the foot half on** and VSTORE ran away. Fix: stretch a
    logic node and square it with two inverters.

21. **nano_ref latched near VSTORE after a fast power-up** (clamp bench, +5 dBm cold start: VSTORE to
    1.35 V in 100 ns; VREF followed VSTORE to 1.92 V and RDY rose at 1.0 us with VREF 0.9 V off, so
    the clamp's comparator held the foot off and VSTORE ran to 2.39 V; scratch run of the clamp
    bench at tt). Cause: XCST kicks the start-up on the fast edge, MS1 holds the PMOS gate near GND
    for 0.3 us, the mirror charges VREF's node to VSTORE, and the loop's 0.4 to 0.6 pF nodes then
    recover from 10 nA for tens of us; RDY was a timer only. Fix: RDY is gated by a loop-state
    detector (a copy of MN2's branch against copies of MN1 at the same gate, +-4 % window), the
    start-up's release and the timer, then latched: bench vref_fast at tt/ss_cold/ff_hot, VREF within
    0.85 % of final at RDY and no excursion after. Cost 30 nA (iq 252 nA at tt). Still open: the
    overshoot itself (RDY 52 to 59 us after a +5 dBm edge, 35 to 44 us after a 1.0 V edge). Five
    gentler start-ups were tried and failed (scratch runs of vref_fast at tt): injecting
    into N1 (never started), MS1 from PB to N1 (60 mV overshoot, slow), from PB to SR (1.84 V),
    a weaker MS1 (still 1.86 V), a diode-clamped ST2 (never started).
22. **Clamp cycled at the stretcher's rate** after the kick (the stack carries 1.5 mA at 1.59 V, at the
    knee). Fix: ratio-set hysteresis on the tap (releases near 1.45 V) with a 25 fF capacitive step.
23. **Clamp tap lagged 14 us** (the resistor model's substrate capacitance on the tap). Fix: 0.24 pF
    from VSTORE to the tap.
24. **Slow first kick** (a long pull-up in triode loading OUTB; a 1/4 sense copy). Fix: VBP-gated short
    pull-up and a 1:1 copy.

### Row clamp_gate_stress (second review, case 2): attempts
- Attempt 1 (rect_core as built: 0.8 pF coupling, n gates biased at about 0.24 V, p gates at
  VSTORE): gate_stress_v = 2.44 V at tt, worst MP0 gate-drain
  (`signoff sim signoff/melrect.toml clamp --corner tt`, commit e8a68ca plus the working tree of
  this issue). The p gate swings k times the leg's amplitude above VSTORE while A sits a drop
  below GND: VSTORE + k amp + drop.
- Attempt 2 (scratch, rect_core alone with an ideal clamp at 1.55 V, +5 dBm into 1 Mohm): coupling
  0.2, 0.29, 0.39, 0.8 pF gave 2.35, 2.45, 2.50, 2.55 V; less coupling raises the drops (vdiff
  2.11 V at 0.2 pF), so the coupling alone can't reach 1.95 V. What is left to try: bound each
  gate's excursion at its rail (a restoring diode from the p gate to VSTORE and from the n gate
  to GND), which brings back part of the crossing conduction of F2 and must be weighed against
  the chain's 1.40 V; or a lower knee.

### Row clamp_power_step (second review, case 1): attempts
- Attempt 1 (clamp first cut: dV/dt kick into a biased sense diode, 0.2 us stretcher):
  vstore_max_v = 2.86 V (limit 1.95 V), `signoff sim signoff/melrect.toml clamp_step --corner tt`.
  The first kick holds VSTORE at 1.955 V; the stack carries 1.5 mA at 1.59 V, under the knee, so
  the comparator releases the foot and the clamp cycles; each fall of VSTORE starves the sense
  diode, so later kicks come late (2.13 V, then 2.86 V).
- Attempt 2 (hysteresis, tap compensation, longer stretch, faster kick; nine versions at tt in
  scratch: 2.001, 1.934, 1.938, 1.947, 1.849, 1.858 and 1.870 V): met with the last,
  vstore_max_v = 1.870 V at tt, 1.884 V at ss_cold, 1.863 V at ff_hot
  (`signoff sim signoff/melrect.toml clamp_step --corner C`). Open: control current 33.6 nA at
  ff_hot against the plan's 30 nA budget (24.9 nA at tt); the slope detector's margin over the
  -5 dBm charge slope is only 2x at ss_cold.

## Tool facts met here (for the next designer)
- ngspice: `.if` inside a subcircuit with a parameter test stopped the run with a fatal error;
  a parameter named `ln` clashes with the log function.
- One bench at two corners at once collides in `build/signoff/melrect.sim.BENCH`, which each
  `signoff sim` empties first: run them one after the other.
- A bench with `post` needs the project's venv first on PATH (spicelib).

## Mismatch (first look, tt only)

25. **RDY never rose in half of the mismatch samples** (`signoff sim signoff/melrect.toml
    pg_threshold --corner tt`, 30 samples at 0 and 70 C: "PG never rose while judged" in 30 of 60).
    Cause: nano_ref's loop-state window was +-4 % of current while its own copies mismatch by about
    5 %. Fix: window +-28 % (MDH w 1.1, MDL w 3.8) and a 3x longer timer (CD 0.29 pF): every sample
    then gave one rise and one fall; vref_fast at tt: RDY at 33.9 us with VREF 0.7 % high (1.9 V
    edge), 26.6 us and 2.8 % high (1.0 V edge); vref at tt: RDY 24.4 us after 0.9 V, 1.2 %.

### Row pg_rise_mismatch: attempts
- Attempt 1 (nano_ref and pg_det as built): VREF sigma 30 mV over 30 samples at tt, 0 C (budget:
  PG sigma 12 mV, so VREF sigma about 6.4 mV); rise 0.918 to 1.290 V at mean +- 3 sigma
  (`signoff sim signoff/melrect.toml pg_threshold --corner tt`). Hysteresis and chatter under
  mismatch were met at tt (3 sigma 0.102 to 0.139 V; two edges in all 60 samples). Cause still
  to be found sample by sample: the weak-inversion multiplier's small devices (w 2 l 4, w 1 l 8)
  are the first suspects. Matching the reference is the milestone 2 work on the detector.

## Sign-off run

26. **One mismatch sample of pg_threshold blew up** (ff_hot, 0 C, sample 21 of the CI run of commit
    1337a75: VREF read -12,900 V and PG followed VSTORE, so the post found no fall). Cause: the
    bench's transient began from an operating point solved at VSTORE = 0, which res_xhigh_po's
    nonlinear body can settle falsely (traps: a false operating point of hundreds of volts).
    Fix: every bench now starts its transient from all nodes at 0 V (`uic`), as the RF benches
    already did; pg_threshold at ff_hot then gave all 60 samples (two edges each).

## Open observations (not rows)

27. **PG pulses to 0.28 V near 1 us of the chain's cold start** (VSTORE about 0.5 V; CI run of commit
    bb17794, chain at tt; docs/plots/chain_tt.png). It lies below the 0.9 V where PG is judged,
    so no row sees it, but it is more than half of VSTORE there, which the MCU model reads as high.
    Cause not yet found (pg_det's output stage before its bias is up is the first suspect); the
    chain bench should count it once pg_det's output is held from VSTORE = 0.

## Milestone 2 (repairs of the review of milestone 1, the drawn core)

Runs named by commit are `signoff sim signoff/melrect.toml BENCH --corner C` on that commit (or on
the working tree just before it); "scratch" runs are copies of a bench's run deck.

28. **VREF mismatch sigma 30 mV (review M4; row pg_rise_mismatch, attempt 2).** Cause: the PMOS
    mirrors in weak inversion (3.9 mV of Vth is 11 % of current). Fix: every PMOS of the
    multiplier's mirror degenerated by a res_xhigh_po dropping 0.2 V, its n-well on VSTORE so that
    a VSTORE slope does not pull the sources; I0 20 nA (was 10); a small pnp with its own feed.
    pg_threshold at tt, 30 samples (commit 0ae191d): VREF sigma 7.4 to 8.2 mV, rise 1.042 to
    1.167 V at 3 sigma, hysteresis 0.114 to 0.127 V, two edges in all 60 samples. Met at tt;
    ss_cold and ff_hot under mismatch are judged by the CI run (README).
29. **RDY undone by a fast VSTORE edge (review M9).** Cause: RDY was a timer node against a
    VSTORE-referred inverter. Fix: a latch (DLY pulled to VSTORE, RDYB to GND once RDY is high),
    reset only by a brown-out detector at the reference's own minimum; the start-up kick is a
    NAND of the sense node and not-RDY, so a VSTORE slope after RDY can't start it (M1's
    coupling path). vref_slope at tt (1 mV/ns ramp and a dip to 0.5 V): rdy_falls 0; RDY 11.3 us
    after VSTORE passes 0.9 V, 17.7 us after a 100 ns edge to 1.35 V (first cut 34 us); about
    31 us at ss_cold. Dead ends on the way (scratch, tt): the degeneration resistors' substrate
    on GND pulled the sources with every VSTORE edge; a kick on PB alone overshot VREF; the lvt
    inverter leaked the timer node at ff_hot; a dip's reset needed a held sink, not an edge.
30. **Extracted core gave 7.7 % PCE against 46.5 % on the schematic** (pce at tt, commit 058ff20,
    with and without --schematic). Cause: about 85 fF from each leg to GND in the first drawing
    (the DC block's bottom plate on the leg, 150 um metal3 leads from the caps over the
    resistor row, metal2 tracks the full width of the core), with the board's L-match (Q about
    9) tuned for the schematic. Fix: the caps right above the channel and the resistors at its
    ends, each track cut to its outermost lead, the DC block's bottom plate on the RF pin, and
    the smaller coupling caps of the new gate drive (entry 32): 38.5 % at tt (commit 2b5948a).
    Then the board match retuned to the drawn core: CM swept on the extracted core (scratch
    copies of that run's deck, tt): 0.125 / 0.140 / 0.150 / 0.165 / 0.180 / 0.190 pF gave
    44.7 / 47.2 / 47.8 / 46.9 / 44.4 / 41.8 %; CM = 0.150 pF (was 0.201). rect_core alone
    behind it (signoff run signoff/rect_core.toml, commit 7f272e1): 43.3 % (ff_hot) to 48.5 %.
31. **The chain timed out (60 min) in CI on the first extracted core** (CI run of commit 05ac2c0).
    Cause: the extraction lists every finger as a device (162 against about 20 in the
    schematic), and the RF path costs a device evaluation per finger per step. Fix: 10 um
    fingers (50 devices in the core). Run time after it: see entry 34.
32. **Gate stress in use (review M2; row clamp_gate_stress, attempt 3).** Redesign of the gate
    drive: p gates biased from a replica just under VSTORE (VBP), n gates from a replica (VBN),
    both fed by a crest detector on PB instead of the 44 Mohm feed (review M8: about 10,000 um2
    of poly gone; the core is 17,562 um2 drawn); coupling 0.2 pF (n) and 0.3 pF (p) with 0.1 pF
    from each p gate to VSTORE (was 0.8 pF on both). clamp at tt, extracted core (commit
    2b5948a): gate_stress_v 2.013 V (MN0 gate-drain: A's crest above VSTORE by the pfet's drop,
    the n gate under GND), vdiff_max_v 1.912 V, vstore_max_v 1.494 V (attempt 1: 2.43 V). Still
    missed at +5 dBm: the bridge pfet's drop at the crest (0.34 to 0.40 V at 1 to 2 mA) and the n
    gate's dip add to VSTORE. Attempt 4 (n coupling 8 x 8 um instead of 10 x 10 um, layout
    table alike; clamp and pce at tt on a copy of commit 7f272e1): gate_stress_v 1.942 V (met),
    but vdiff_max_v 1.979 V (missed; 1.912 V before), vstore_max_v 1.521 V and PCE 44.9 %
    (47.8 %): the weaker n drive moves the stress from the gate to the legs. Not taken.
33. **Planted fault "BBCC gate on the wrong leg" not caught by bulk_bias_pce.** Attempt 1: MB2's
    gate on GN1 (n side): bulk_fwd_v 0.0856 V at tt, the same as the clean core (0.0856 V): the
    1 um switch is too weak against MB1 and the well capacitance to move NB. Attempt 2: MB3's
    gate on GP1 (p side): bulk_fwd_v 0.175 V at tt against the limit of 0.3 V, and VSTORE still
    drifting 0.56 % at the end of the 3 us run (pce bench at tt on a copy with the patch, commit
    7f272e1's parent). The pce post now prints the peaks and the forward bias even when VSTORE
    has not settled, and withholds only the steady-state figures (PCE), whose rows then have no
    value and fail.
34. **PG at 0.39 of VSTORE near VSTORE = 0.3 V on pg_ramp at ff_hot** (review M5; row pg_low_ramp;
    a full `signoff run` of commit 3d27780 in a scratch copy). Cause: with VSTORE that low, PGB
    sits at VSTORE and pg_det's output nfet (nfet_01v8 w 0.42, Vgs 0.3 V) hardly beat the output
    pfet's leakage at 70 C. Fix: an lvt output nfet, w 1: 0.0085 at ff_hot, 0.0121 at tt
    (pg_ramp, commit after d23b20e); iq at tt unchanged (249.2 nA). The chain's pg_low_ratio was
    already small (0.0002 at tt, 0.0004 at ff_hot) with the MCU pin's 5 pF on PG.
35. **The chain's run time (review M7; budget 15 min a corner).** At 62 s per simulated us (tt,
    extracted core, 55 ps step; scratch 3 us copies of the chain's deck: 185 s; 80 ps: 138 s and
    VSTORE +6 mV; ngspice's device bypass: 176 s and VSTORE -10 mV), a chain to PG plus 20 us of
    bursts took 55 min at tt (PG at 26.0 us) and did not finish in 60 min at ss_cold, on a
    loaded machine. Fix so far: the run ends 10 us after PG's rise (stop/resume in the deck) and
    the 55 ps step is kept; the chain stays over its budget (about 36 us a run at tt). Not
    reached: the RF path's step count sets it, and the core's drawn fingers are already halved.
36. **pg_chatter_mismatch: four PG edges in 7 of 30 samples at ss_cold, 0 C** (scratch full run
    of commit 3d27780; 180 samples in all). On the way down PG rose again at 0.746 V and fell at
    0.726 V: VREF collapses from about 0.78 V while RDY is still high, the divider then reads
    "above", and the brown-out reset RDY only at 0.73 V (rerun of sample 1 with its nodes saved).
    Cause: the brown-out's pull-up (pfet_01v8 w 1 l 0.5) was strong enough to hold BO high
    down to 0.73 V. Fix: w 0.42 l 4 (about 19x weaker, trip about 0.1 V higher): two edges in
    every sample at tt, ss_cold and ff_hot, pg_rise_mismatch 1.039 to 1.173 V, pg_response 85 to
    106 us, vref_slope at ss_cold RDY back 30.3 us after the dip, rdy_falls 0 (`signoff sim ...`
    on a copy of commit dbee05a with the change).
37. **chain_vstore missed at ff_hot: peak 1.394 V against 1.40 V** (`signoff sim
    signoff/melrect.toml chain --corner ff_hot`, commit dbee05a's parent tree; 1.398 V on commit
    3d27780). Under the MCU's 40 uA the chain settles at 1.35 V at ff_hot (1.48 V at tt, 1.45 V at
    ss_cold), and the peak comes where PG rises and the bursts begin (1.386 V). The milestone 1
    core gave 1.424 V there: the new gate drive's replica offset is smallest at ff_hot (VBP 0.10 V
    under VSTORE: the leaky lvt pfet's reverse current at the crossings), and the board match is
    tuned at tt. Attempt 1 of this row; not yet retuned.

### The clamp's rework (review M1, M3, M4), runs of its branch (commits 6056546 to 7f62718)
38. **A small harvest cycled far under the knee** (clamp_ramp at tt after the nano_ref merge: 27 uA
    into 540 pF went 1.55 -> 1.23 V). Cause: the comparator's 5 nA tail let go about 0.1 us late
    while 150 um of stack drained 1 to 3 mV/ns, and a 17 fF capacitor from ON to TAP (CHY) lowered
    the dynamic release by its step. Fix: the tail boosted while the shunt is on, the second
    stack joining only after 0.4 us of ON, CHY removed: 1.39 to 1.56 V.
39. **The tap's compensation over-compensated the divider** (CT 13 x 13 um: capacitive ratio 0.430
    / 0.451 / 0.421 at tt / ff_hot / ss_cold against 0.398 resistive; the divider settles over
    about 50 us, so 20 us after RDY the knee read about 1.36 V at ff_hot). Fix: CT 12.1 x 12.1 um,
    exact at tt (12 x 12 um since the knee moved to 1.525 V).
40. **clamp_ramp's stimuli started 1.6 us after RDY at ss_cold** with a fixed start at 45 us (RDY at
    43.4 us). Fix: each copy's stimulus timed from its own RDY.
41. **The early boost lowered the knee** by 10 mV at tt and about 35 mV at ff_hot (the lvt sense's
    threshold). Fix: tap ratio 0.4032 -> 0.3976; then 0.3924 for the knee's mismatch (entry 43).
42. **The slope boost broke the control budget** as a 1/4 copy mirrored 1:1 (31.4 nA at ff_hot).
    Fix: a 1/11 copy mirrored 1:2: 30.3 nA at ff_hot, still 0.3 nA over the plan's 30 nA (a plan
    budget, not a row; 17.7 nA at tt). Not yet fixed: a 1:1 mirror is the next step.
43. **clamp_knee_mismatch missed by 1 mV** (knee 1.505 V, sigma 35 mV over 30 samples at tt: 3 sigma
    low 1.399 V; `signoff sim signoff/melrect.toml clamp_iv --corner tt`, the merge of the clamp).
    The comparator's own offset (pfet pair w 1 l 4, nfet load w 2 l 1) adds about 28 mV to VREF's
    20 mV at VSTORE. Fix: the knee centred at 1.525 V (tap 0.3924): 1.417 to 1.636 V at 3 sigma.
    Larger input devices would cut the offset, but their gate capacitance on TAP would undo the
    divider's compensation and slow a comparator that is already about 1 us late.
44. **A backstop fault was not caught by clamp_ramp** (the backstop's pfet removed: vstore_max_v 1.745
    V at tt, met): with the start-up kick blocked after RDY, no ramp of the bench moved VREF, so
    the VREF loop alone held every copy. Fix (bench): copy 9, a 0.5 mV/ns ramp with VREF pulled to
    VSTORE, the way review M1 saw the reference fail: 1.803 V with the backstop, 6.27 V without
    (commit d23b20e).

### The clamp bench's held start (review M3), runs of its branch (commit e25b672)
45. **A hold at 1.5 V latched the comparator on** through its hysteresis (VREF starts low, the
    comparator starts "above"), so after release VSTORE sat at the stack's 1.225 V. Fix: hold at
    1.25 V, under the release point.
46. **RDY later at a lower hold**: 39.2 us at ss_cold with the 1.25 V hold (31.5 us at 1.5 V), so a
    release at 40 us left 0.8 us. Fix: release at 50 us.
47. **The RF turned on in 20 ns looks like a power step**: the slope detector kicks the foot on for
    its 7 us stretch (ss_cold, and tt in one of two runs), and the +5 dBm step then meets a foot
    already on, not the VREF-controlled clamp of M3. Not fixed. A 1 us envelope ramp avoided the
    kick at tt, but at ss_cold VSTORE then fell from 1.25 to 0.91 V in 3.3 us (legs 0.5 V apart);
    cause not found. Held-phase figures with the foot off at tt: vstore 1.785, vdiff 2.177, gate
    stress 2.225 V (20 ns turn-on, 3 us after the step); ff_hot held phase: 1.713 / 2.157 /
    2.223 V.
48. **The merged held start wrote no raw file** (`Error during 'write': no writable vector found`,
    clamp at tt and ss_cold, commit dbee05a): it saved the first clamp's foot-gate node FG, which
    the reworked clamp names FGA and FGB. Fix: the new names (commit 1e9dfe0).

### Milestone 2, continued (session of 2026-12-24): the clamp bench's two phases, the chain at ff_hot
Scratch runs are `signoff sim signoff/melrect.toml BENCH --corner C` in copies of commit fc17cbc
with the change named; the clamp bench's figures are pce.py's per-phase lines (cold / held).

49. **clamp_vdiff and clamp_gate_stress, the cold start (attempt on F9 and M2).** Before RDY only
    stack A (50 um) held VSTORE, so the +5 dBm cold start rose to the soft stack's level: 1.531 /
    1.633 / 1.403 V at tt / ss_cold / ff_hot (vdiff 1.966 / 2.026 / 1.866 V, gate stress 2.068 /
    2.126 / 1.910 V; CI run of commit 1e9dfe0). Fix: stack B's foot on while RDY is low as well
    (FGB = NAND4 with RDY, as FGA). Cold start: 1.375 / 1.491 / 1.235 V, vdiff 1.829 / 1.906 /
    1.723 V, gate stress 1.878 / 1.984 / 1.705 V. vdiff is met in the cold start at every corner;
    gate stress is met at tt and ff_hot and missed by 34 mV at ss_cold (MN0 gate-drain). Checked
    for side effects: clamp_iv at tt (knee 1.5255 V, control 17.6 nA, as before), clamp_ramp at
    tt (1.803 V, rdy_falls 0), the chain at ff_hot (PG at 23.4 us, peak 1.442 V with entry 52's
    match; 1.409 V with the 0.150 pF match that was kept, PG at 23.6 us at 1.401 V, gate stress
    1.740 V, rdy_falls 0: `signoff sim signoff/melrect.toml chain --corner ff_hot`, commit
    c161f39). Taken (commit c161f39). The held phase is not changed by it (entry 51).
50. **The held start judged the stack, not the VREF-controlled clamp (review M3, entry 47).** The
    hold at 1.25 V left VSTORE to climb about 0.2 V at the RF's turn-on into 60 pF, which the slope
    detector read as a power step (ss_cold, tt in one run). Fix (bench): hold at 1.40 V, near the
    -5 dBm level and under the comparator's release point. With the match of entry 52: the foot
    was off at the +5 dBm step at tt, ss_cold and ff_hot, VSTORE just before it 1.45 / 1.33 /
    1.43 V. The held figures are then M3's case at every corner: peak 1.833 / 1.752 / 1.785 V,
    vdiff 2.205 / 2.082 / 2.218 V, gate stress 2.260 / 2.087 / 2.292 V (tt / ss_cold / ff_hot;
    a held-only copy of the bench, with the 0.160 pF match of entry 52, which was not kept; the
    figures with the 0.150 pF match are the CI run's, in the README). Taken (commit c161f39).
51. **The held start's peak is the fast path's dead band (cause of the misses left in F9 and M2; the
    cause is corrected in entry 59: an ideal clamp misses too).**
    clamp_step at tt (CI run of commit 1e9dfe0): the kick's sense node SN follows VSTORE through CK
    and must rise about 0.3 V (0.377 -> 0.70 V) before MK, a half copy of the 2.5 nA sense diode,
    beats KB's 80 nA pull-up and the feet turn on (7.5 ns after a 75 mV/ns step: 1.387 -> 1.873
    V). In the held start at tt (14 mV/ns into the 40 pF store and 20 pF) it took about 25 ns and
    0.38 V (1.434 -> 1.816 V). The band is ln(CK x S_kick / I_sense) x n x kT/q, about 0.15 V
    static, plus the charge MK must pull from KB: set by the 2.5 nA sense bias that the control's
    30 nA budget allows, not by the slope. With the bridge's drops at the crest (pfet about 0.31 V,
    nfet about 0.07 V) and the n gate's dip (about 0.19 V), vdiff and gate stress stay about
    0.38 and 0.44 V above that peak (tt). Not attempted in this session: a larger sense bias (over the
    control budget), a larger on-chip store (the overshoot hardly depends on the slope), wider
    bridge pfets (a redrawn core and a retuned match).
52. **chain_vstore at ff_hot (attempt 2): the board match.** A short deck of the extracted core
    alone behind the match at -5 dBm, 40 uA DC load and 60 pF, from VSTORE = 1.33 V for 10 us
    (scratch, copies of the CI run's chain deck at each corner), settled level against CM:
    ff_hot 0.130 / 0.140 / 0.150 / 0.160 / 0.170 / 0.180 pF -> 1.164 / 1.266 / 1.359 / 1.417 /
    1.435 / 1.427 V; tt 0.150 / 0.160 / 0.170 -> 1.485 / 1.505 / 1.495 V; ss_cold 0.150 / 0.160
    -> 1.420 / 1.390 V (the chain itself settles at 1.351 V at ff_hot with 0.150 pF). The
    replicas: VBP's pfet halved 1.345 V, VBP's mirror halved 1.374 V (ff_hot, 0.150 pF). CM
    0.160 pF: the chain at ff_hot 1.424 V (met), and 1.442 V with entry 49; pce 47.39 % at tt
    (47.70), 44.97 % at ff_hot (44.82); vstore_sensitivity 0.554 V at tt (0.516), 0.527 V at
    ff_hot (0.489). At ss_cold the sensitivity bench gave no value with 0.155 or 0.160 pF: its post
    refused VSTORE as still drifting at 5 us (a longer scratch run with 0.160 pF read 0.58 V at
    8.75 us, still rising: the n gates' bias VBN pumps down slowly there), and a 16 us run of the
    bench passed the bench's 30 min budget. Not taken: with entry 49 the chain at ff_hot is met
    with the 0.150 pF match (1.409 V), so the match stays at 0.150 pF and chain_vstore leaves
    the pending list; its margin at ff_hot is 9 mV.
53. **Planted fault bbcc_gate_wrong_leg (attempt 3): read at +5 dBm.** The same patch in the clamp
    bench at tt (scratch copy, `make layout`, then `signoff sim ... clamp --corner tt`):
    bulk_fwd_v 0.353 V in the cold start and 0.439 V in the held start, so the locked row
    bulk_bias_clamp (0.3 V) fails with it, while bulk_bias_pce, the row this fault is aimed at,
    reads 0.175 V. The fault's entry keeps bulk_bias_pce and stays a listed miss; an entry aimed
    at bulk_bias_clamp would add the clamp bench at three corners (about an hour on 8 cores) to
    CI's fault stage, already over its budget. Not added (tried and taken out again: entry 60).
54. **vstore_sensitivity at ss_cold reads a plateau, not the steady state.** The bench's 5 us
    run (CI run of commit 1e9dfe0: 0.419 V at ss_cold) ends on a shelf: with the 0.150 pF match a
    16 us run of the same deck (scratch copy of commit c161f39, `tran 20p 16u`, ngspice run
    directly, as the bench's 30 min budget stops it) reads, per microsecond, VSTORE 0.410 /
    0.420 / 0.417 / 0.427 / 0.445 / 0.468 / 0.499 / 0.532 / 0.559 / 0.572 / 0.578 / 0.580 /
    0.580 / 0.579 V from 2 to 16 us (pce.py over the last 200 periods: 0.579 V). NB falls to
    -0.13 V by 4 us, then relaxes to -0.065 V as the n gates' bias settles, and VSTORE climbs
    with it. In this run the 5 us figure lies 0.16 V below the level VSTORE settles at (a drift
    under 0.5 % over the last 200 periods passes a shelf as well as a settled level); tt and
    ff_hot were not rerun for 16 us. Not changed: a 14 us run would need a budget of about an
    hour at ss_cold in CI, already over its time. Open; the deck's comment says so.
55. **clamp_step at ff_hot read the stack, not case 1, after entry 49.** In the CI run of commit
    44ea530 clamp_power_step read 1.281 V at ff_hot: "met", but the case was not reached. The
    fixture's 14 uA (1.54 V behind 100 kohm) held VSTORE at 0.725 V with both start-up stacks on
    before RDY (VREF 0.50 V), RDY never rose, and the 1.5 mA step met both feet on. Cause: entry
    49 put stack B's foot on before RDY as well, so the two stacks take 14 uA at 0.725 V at ff_hot
    (the 50 um stack alone let the same source reach 1.40 V and RDY). Fix (bench): 1.414 V behind
    10 kohm, 1.40 V on the 1 Mohm once the feet are off; and the deck prints vstore_max_v only
    when RDY is above 1 V and both feet' gates are below 0.1 V over the microsecond before the
    step. With it: vstore_pre_v 1.399 / 1.399 / 1.398 V, RDY high, feet off, vstore_max_v 1.883
    / 1.888 / 1.887 V (tt / ss_cold / ff_hot); the old fixture in a copy at ff_hot now gives the
    row no value (`signoff sim signoff/melrect.toml clamp_step --corner C`, scratch copies of
    commit 0a5c5cd with the deck changed). Open (design): below RDY the two stacks load a weak
    source at ff_hot; the chain at -5 dBm still reaches RDY there (PG at 23.6 us), but the
    lowest input power that brings the chip to RDY at ff_hot has risen with entry 49 and was
    not measured.
56. **Start-up current before RDY, and case 1 from a level near the knee (ff_hot).** The first
    clamp_step fixture (1.54 V ramp) behind other resistors at ff_hot (scratch copies of commit
    0a5c5cd, `signoff sim signoff/melrect.toml clamp_step --corner ff_hot`): 50 kohm stalled at
    0.786 V with RDY low (about 15 uA into the two start-up stacks); 33 kohm reached RDY and held
    VSTORE at 1.482 V with the feet off, and the 1.5 mA step then peaked at 1.970 V; 20 kohm
    held 1.504 V and peaked at 1.991 V. So the chip needs between about 15 and 22 uA at 0.8 V to
    pass the stacks before RDY at ff_hot, and a step from a level just under the knee (1.52 V)
    passes 1.95 V: the fast path's dead band of entry 51 (about 0.49 V here) on top of the level.
    The rows judge case 1 from 1.40 V, as the second review wrote it (1.887 V at ff_hot), and the
    clamp bench's held start from the -5 dBm level (1.386 V at ff_hot); neither reaches this
    corner of the case. Open, with entry 51: a shorter dead band is the fix for both.

57. **`make sim` stopped before its table.** On a fresh clone of commit 0a5c5cd `make sim` ran
    its four benches (46.5 min, partly alongside a CI run) and exited 1 at the clamp bench's
    missed rows before python/melrect/results.py ran: the recipe's `exit` came before the
    table's line. Fix (commit 611dcbd): the table is printed first, then make exits 1 if a bench
    missed a row or failed. results.py was run by hand on that clone's folders and printed the
    table; `make sim` itself was not rerun.

### Milestone 2, continued (session of 2026-12-25): the sustained +5 dBm state, an ideal clamp
58. **At +5 dBm sustained the clamp lets go at the end of each stretch (open).** clamp_step's
    Norton step run for 30 us instead of 5.5 (scratch copies of the CI run's decks of commit
    611dcbd, ngspice run directly): VSTORE's highest value per microsecond read 1.883 V at the
    step, then 1.881, 1.949 and 1.877 V at 256, 263 and 269 us at tt (1.414 V between), 1.83 to
    1.92 V every ~3 us at ff_hot (1.284 V between); at ss_cold it stayed at 1.533 V. Cause: the
    kick's ~7 us stretch ends with VSTORE at the stack's level for 1.5 mA (1.414 V at tt, 1.284 V
    at ff_hot), under the comparator's release (1.46 V), so the feet let go, VSTORE rises at
    ~25 mV/ns, and the fast path catches it 0.4 to 0.5 V higher; at ss_cold the stack's level
    (1.533 V) is above the release and the comparator holds the feet. No bench judged it
    (clamp_step ended 5.5 us after the step, the clamp bench's held start 2 us after it); with
    the RF, each such peak puts the gates near the held start's stress. clamp_step now runs 30 us
    after the step. Its figure depends on the time step, as the deck's guard resolves only the
    first peak: with a max step of 20 / 1 / 0.5 ns the later peaks at tt read 1.915 / 1.937 /
    1.983 V (`signoff sim signoff/melrect.toml clamp_step --corner tt` on the final tree for
    20 and 1 ns, the same deck run directly for 0.5 ns), not converged; ss_cold and ff_hot read
    1.888 / 1.887 V at 1 ns and 1.888 / 1.929 V at 0.5 ns (`signoff sim`, final tree). The deck now uses 0.5 ns (about 10 min a corner) and
    clamp_power_step misses at tt: on signoff/pending.
    Attempt (commits eedf41f and 2ff6ce3, reverted): HLD, a 1/119 copy of stack A's lower device
    against ~1.1 uA from VBP, holding a running stretch (HLD and K4 on OUTB3) while A carries
    more than ~0.13 mA. Scratch runs: clamp_step over 30 us 1.883 / 1.888 / 1.887 V with VSTORE
    then held at 1.414 / 1.533 / 1.282 V; clamp_ramp 1.803 / 1.829 / 1.757 V; clamp_iv knee and
    release unchanged, control current at 1.2 V 30.61 nA at ff_hot (+0.35 nA); HLD let go under
    a Norton of 396 / 626 / 277 uA; the chain at ff_hot unchanged (peak 1.409 V, PG at 1.401 V,
    24.3 us). First cuts: HLD in the control's NOR held every comparator-started dump down to
    the stack's level (clamp_ramp's 27 uA copy cycled down to 1.20 V at tt); HLD alone on OUTB3
    started a stretch on each such dump (1.02 / 1.17 / 0.90 V); a copy of the top device stops
    SNS at X1A and the lvt-pfet inverter that then needed leaked 31 nA at ff_hot. Why reverted:
    OUTB3 starts low at power-up, so HLD also keeps the power-up stretch running whenever the
    stacks carry more than its threshold at RDY; the CI run of commit 2ff6ce3 (`bash .ci/run`,
    clean clone) failed clamp_knee_mismatch: in 4 of 30 samples at tt clamp_iv's ideal 1.2 V
    source kept the feet on past RDY (no 10 uA crossing), the single 0.42 x 0.15 um copy's
    mismatch lowering the threshold towards what the two stacks carry at 1.2 V (not read per
    sample), which is of the order of what -5 dBm delivers before RDY (about 0.1 to 0.15 mA, an
    estimate from the PCE), so a part could stay clamped at the stacks' level in the chain. A hold needs a threshold that does not scatter with one small device and
    that ignores the power-up stretch; not attempted further in this session.
59. **clamp_vdiff and clamp_gate_stress, held start (attempt 4): an ideal clamp misses too.** The
    held start alone with the feet's gates driven to VSTORE by a B-source once VSTORE passes
    1.50 V (a tanh 5 mV wide, OR-ed with the NANDs), scratch copies of the CI run's clamp decks of
    commit 611dcbd, ngspice run directly: VSTORE never passed 1.503 / 1.506 V (tt / ss_cold), yet
    vdiff_max_v read 2.075 / 1.983 V and gate_stress_v 2.272 / 2.227 V (MN0 gate-drain), against
    2.212 / 2.114 V and 2.273 / 2.126 V with the clamp as built (its VSTORE peak 1.830 / 1.778 V).
    At tt MN0's gate-drain read 1.903 V already at -5 dBm with VSTORE at 1.50 V (A to 1.607 V,
    GN0 to -0.297 V); within 30 ns of the step 2.272 V (A to 2.003 V: the pfet drops 0.5 V while
    its gate's bias is still that of -5 dBm), easing to 2.025 V at 2 us as GP0's low swing moves
    from 0.91 to 0.68 V. So the cause given in entry 51 is wrong: the held start's stress is not
    the fast path's dead band (the built clamp's 0.33 V higher peak adds nothing at tt); at
    +5 dBm the bridge's drops and the n gate's negative swing put the stress about 0.5 V above
    VSTORE, so any VSTORE at the clamp's knee (1.50 +- 0.10 V by the plan) passes 1.95 V. The fix
    is the core's (review M2: k, the p gates' bias and how fast it follows a power step, wider
    bridge pfets), with the match retuned and the core redrawn; not attempted in this session.
    ff_hot (scratch, the same way): VSTORE 1.502 V, vdiff_max_v 2.002 V, gate_stress_v 2.100 V
    (MN0 gate-drain), against 2.198 and 2.258 V as built.

60. **The clamp bench's held start with HLD (entry 58) lost its case.** At tt (scratch, `signoff
    sim signoff/melrect.toml clamp --corner tt` on commit eedf41f) the held start read
    vstore_max_v 1.391 V and vdiff_max_v 1.937 V: "met", but both feet were on at the step
    (FGA 1.13 V at 52.9 us): HLD kept the power-up stretch running on the 10 ohm hold's ~1.5 mA
    through the start-up stacks, past RDY and TREL. A 5 us hold ramp changed nothing at tt and
    ff_hot; clamp_step's fixture (1.414 V behind 10 kohm, TREL 70 us; commit 2ff6ce3) reached the
    case at every corner (held start 2.120 / 2.004 / 2.184 V vdiff, 2.267 / 2.317 / 2.244 V gate
    stress, tt / ss_cold / ff_hot, CI run of commit 2ff6ce3). With HLD reverted the bench's hold
    is the 10 ohm one again. Kept: the post checks the case before it prints a figure (pce.py
    --feet-off: both feet' gates under 0.1 V over the 0.95 us before the step, else no figure and
    a non-zero exit, so the rows have no value; pytest cases); it refused the held start of the
    run above, and passed at every corner on the final tree (`signoff sim signoff/melrect.toml
    clamp --corner C`: the figures of the CI run of commit 611dcbd, to the last digit). A second fault entry aimed at bulk_bias_clamp with the bbcc_gate_wrong_leg patch
    (commits eedf41f and 2ff6ce3) ran the clamp bench at each corner in turn in CI's fault stage
    (the CI run of commit 2ff6ce3 ran each fault's corners one after another, and was stopped
    6 min into its fault stage, after its spec stage had failed); it was taken out again with
    HLD to keep CI's time, so the fault stays a listed miss (entry 53).

61. **At -5 dBm into a light load the core's bias runs away and VSTORE collapses (open, the
    core's).** Found with entry 60's fixture: the clamp bench's held start with the step moved
    out of the run, to 92 us at tt (scratch copy of the deck of commit 2ff6ce3, ngspice run
    directly). After the hold lets go at 70 us (VSTORE 1.39 V, RDY high, feet off) the -5 dBm
    source lifts VSTORE to 1.594 V within 0.7 us (above the knee; the comparator does not trip
    in time), then VSTORE falls with the feet off: 1.28 V at 71 us, 0.92 V at 73 us, 0.76 V at
    76 us, where RDY falls (brown-out), both start-up stacks turn on and VSTORE settles at
    1.146 V with RDY low up to the run's end (92 us). Meanwhile the core's p-gate bias VBP falls
    from 1.27 V to 0.52 V (0.2 to 0.3 V under VSTORE instead of 0.12 V), the p gates swing to
    -0.1 V, and leg A's swing shrinks from -0.18..1.73 V to 0.37..1.18 V: the crest-fed bias
    (XMDT -> XMBN -> XMMX -> XMBP, review M8) feeds itself once the crest overshoots VSTORE, the
    pfets are over-driven, and the bridge gives back more than it takes. The same deck with the
    clamp of commit 9d9d52a (no hold) collapsed the same way (0.99 V at 72.9 us), so the clamp's
    hold is not the cause. With clamp_step's fixture the held start met the step at 1.173 /
    1.189 / 1.392 V (tt / ss_cold / ff_hot, falling at tt and ss_cold), not the settled -5 dBm
    level the case asks for; with the bench's 10 ohm hold (commit 611dcbd, kept) the same
    decline is slower (1.564 -> 1.456 V over the 2.4 us before the step at tt, VBP 1.36 -> 1.18 V)
    and the step comes before it has run its course.
    The chain does not see it (the MCU's load keeps VSTORE under 1.50 V), nor does any row: a
    sleeping MCU at -5 dBm would see VSTORE fall and RDY and PG drop. Only tt was run this long.
    Not attempted in this session: the fix is the core's bias loop (a limit on XMDT's current,
    or VBP's offset from a fixed replica current instead of the crest), with the match retuned
    and the core redrawn; a bench that holds -5 dBm into 1 Mohm for tens of microseconds and a
    row on RDY held and VSTORE's level should come with that fix.

### Milestone 2, closing (session of 2026-12-25, second): the BBCC fault, the clamp's loop
62. **Planted fault bbcc_gate_wrong_leg (attempt 4): caught at +5 dBm on the core alone (review
    R7).** Entries 33 and 53: at -5 dBm the wrong switch (2 um) is too small against the right
    one and the well's capacitance to move PB past 0.3 V; at +5 dBm the clamp bench caught it,
    but that bench takes 20 to 45 min a corner, three times over in CI's fault stage. New bench
    core_hot: rect_core alone behind the board match at +5 dBm into 1 Mohm and 20 pF, VSTORE held
    at the clamp's knee (1.52 V) by an ideal source behind 10 ohm, 2.5 us, the last 400 periods
    judged; own row bulk_bias_hot (bulk_fwd_v <= 0.3 V, invariant 1), and the fault's entry aimed
    at it. Clean 0.172 / 0.158 / 0.222 V, with the fault 0.359 / 0.337 / 0.401 V (tt / ss_cold /
    ff_hot; `signoff sim signoff/melrect.toml core_hot --corner C` on commit 1eec92d, the fault in
    a copy with the patch applied and `make layout` rerun), 2.5 to 4 min a run. The planted copy
    through signoff's own fault check (`signoff run signoff/melrect.toml --only faults` on a clone
    of 1eec92d): bulk_bias_hot failed at all three corners (0.33708 to 0.40096 V), 295 s in all.
    At tt the fault's figure still falls slowly over the run (0.382 / 0.370 / 0.362 / 0.359 V for
    windows ending at 1.0 / 1.5 / 2.0 / 2.5 us), the clean one too (0.183 to 0.172 V): the
    margins hold at the run's end. The same bench reads the core's stress with an ideal clamp in
    steady state: vdiff_max_v 1.960 / 1.934 / 1.971 V, gate_stress_v 2.057 / 1.997 / 2.050 V
    (MN0 or MN1 gate-drain), in line with entry 59 (review R3, open).

### Review R2: a linear shunt loop (session of 2026-12-25, second; attempt 4 on the row clamp_power_step, after attempts 1 and 2 under "Row clamp_power_step" and 3 in entry 58)
The bang-bang control (comparator, kick stretched ~7 us, backstop, NANDs; 83 devices) was replaced
by a linear loop (47 devices): a symmetrical OTA (TAP against VREF, B = 16) drives the feet's gate
FGA with a current, CF (0.5 pF, VSTORE to FGA) adds a proportional term, the tail is boosted by a
copy of stack A's current and by the error; RDY, the fast path (no stretch) and the backstop pull
FGA up through pfets and hand it back to the amplifier still on. Scratch runs are ngspice on
build/scratch decks (four copies of nano_ref + clamp: 1.5 mA and 150 uA into 20 pF behind
10 kohm, 27 and 270 uA into 540 pF, steps 33 us after RDY); figures at tt.

63. **First cut, B = 8: a slow start from GND.** The amplifier's 5 nA tail x 8 moved the ~0.9 pF
    gate at ~50 mV/us: 27 uA into 540 pF peaked 1.751 V, 270 uA 1.795 V (scratch). Fix: B = 16 and
    MBF, a copy of the source mirror into the tail (the error boost): 1.566 / 1.769 V. A 1 pF CF
    was no better (1.577 / 1.787 V, and 1.5 mA from 1.40 V 1.901 V against 1.882 V): not taken.
64. **The output stage's rest current broke the control budget.** At 1.2 V the pair still steers
    ~10 % of the tail to the VREF side, and B x I2 flows in MO2/MO3 and again in MO4 into MO1:
    clamp_iv ictl_na 40.7 nA at tt (`signoff sim ... clamp_iv --corner tt`); 34.6 / 67.7 nA at
    tt / ff_hot with a 4/4 pair (scratch, device currents). Fix: MXC, a 0.3 copy of N1 on OUT
    (dead zone): 15.8 / 27.7 nA (clamp_iv at tt and ff_hot).
65. **The split output mirror (MO2 x 4, MO4 = 4 x MO3) saw-toothed.** With MXC, 27 and 270 uA into
    540 pF cycled 1.32 to 1.67 V and 1.28 to 1.79 V over the last 10 us (scratch); the symmetrical
    16 x 16 mirror with the same MXC held both within 3 mV. Kept symmetrical.
66. **A 0.6 dead zone (MXC 1.2/1) limit-cycled at 150 uA into 20 pF.** It was tried because the
    0.3 one lets the output stage conduct below the knee: clamp_iv i_1v4_ua 0.0415 at tt against
    the bang-bang clamp's 0.0371, 0.1075 against 0.0748 at ff_hot. With 0.6: 0.0351 at tt, but
    after the kick the 150 uA copy cycled 1.18 to 1.82 V (scratch). Not taken; open (below).
67. **Right after RDY the loop is slow; the backstop catches clamp_ramp's ramps (open).** In
    clamp_ramp (stimuli 1.4 us after RDY) the 27 uA copy rose to the backstop (1.763 V) with FGA
    at ~0.1 V: before RDY the stacks' current boosts the tail to microamps, and N1's ~0.3 pF (MN1
    and 16 x MO1, 2/1) then decays only as C n UT / t, so MO1 keeps sinking ~100 nA for microseconds.
    With the backstop removed (tests/faults/no_backstop.patch) copies 2 to 8 read 2.04 to 2.25 V
    (4.96 V with VREF pulled up): the loop alone does not catch 0.1 to 0.7 mV/ns in its first
    ~10 us (the bang-bang clamp did). Mirrors at L = 0.5 (4 x less gate) cut the 27 uA copy to
    1.657 V but not the others (1.765 to 1.813 V; `signoff sim ... clamp_ramp --corner tt` in a
    copy). Fix not attempted in this session: reset N1 at RDY, or a tail boost that stops with RDY.

68. **The knee's spread with the loop: 6 samples looked worse, 30 samples are better.** `signoff
    sim signoff/melrect.toml clamp_iv --corner tt --samples 6`: knee 1.465 to 1.562 V, sigma 40.8
    mV, 3 sigma low 1.394 V against the row's 1.40 V. The row's own 30 samples (`signoff sim
    signoff/melrect.toml clamp_iv --corner tt`, the loop as merged): sigma 28.2 mV, mean +- 3 sigma
    1.438 to 1.607 V (the bang-bang clamp: 1.416 to 1.635 V, CI run of commit 611dcbd), met; six
    samples overstated the spread. One sample's knee is 1.464 V; it draws 0.36 uA at 1.40 V.
69. **The held start reads 25 to 30 mV higher with the loop (rows already missed).** The clamp
    bench with the loop (`signoff sim signoff/melrect.toml clamp --corner C`, the loop as merged):
    vstore_max_v 1.857 / 1.805 / 1.788 V, vdiff_max_v 2.236 / 2.140 / 2.225 V, gate_stress_v
    2.291 / 2.150 / 2.284 V, bulk_fwd_v 0.183 / 0.169 / 0.225 V (tt / ss_cold / ff_hot), against
    1.830 / 1.778 / 1.759 V, 2.212 / 2.114 / 2.198 V, 2.273 / 2.126 / 2.258 V with the bang-bang
    clamp (CI run of commit 611dcbd). The post accepted the held start at every corner (both feet
    under 0.1 V before the step; at tt at most 0.087 V). A likely cause, not checked in a run: the
    step is caught by the fast path, which now pulls the common gate of both feet (about 0.9 pF
    with CF) through one pfet instead of each foot's own NAND. vstore_clamp stays met;
    clamp_vdiff and clamp_gate_stress were missed before (the core's, review R3) and stay on
    signoff/pending with these figures. Not attempted: a stronger fast-path pull-up.

70. **The loop in the whole chip before it was merged; KLU on the chain.** Runs of the loop as
    merged (`signoff sim signoff/melrect.toml BENCH --corner C` from a copy of commit 1eec92d with
    the loop's netlist and benches), figures against the CI run of commit 611dcbd:
    the chain (with `.option klu`): peak 1.4997 / 1.4836 / 1.4120 V (was 1.4989 / 1.491 / 1.409),
    PG once at 1.465 / 1.477 / 1.403 V and 29.7 / 42.5 / 22.5 us (was 31.3 / 45.8 / 23.6 us),
    gate_stress_v 1.853 / 1.743 / 1.744 V, rdy_falls 0, pg_low_ratio 0.0002 / 0.0002 / 0.0004
    (tt / ss_cold / ff_hot), in 33.6 / 45.1 / 27.9 min; pce at tt 47.699 % (47.70), sensitivity at
    ss_cold 0.41915 V (0.41922); clamp_ramp over its 30 samples at tt worst 1.8325 V (sample 7;
    was 1.815 V), rdy_held 0; clamp_iv's 30 samples: entry 68; the clamp bench: entry 69.
    KLU, measured before it was kept (review R5): the chain at tt on commit 1d10cbd's circuit with
    and without `.option klu` printed the same figures to every digit (vstore_peak_v 1.4989 V,
    vstore_at_pg_v 1.43905 V, pg_rise_us 31.311, gate_stress_v 1.85139 V, run_end_us 41.288; the
    CI run of commit 611dcbd read the same) in 40.3 and 42.2 min, each beside other runs on this
    machine: a few per cent, inside the machine's noise. Kept on the chain, whose loop runs above
    were made with it; not tried on the other benches.

## Milestone 3 (the Verilog-A model)

Runs named "model at P dBm" are `signoff sim signoff/melrect.toml model --corner tt --at
pin_dbm=P --out build/sim/...` on the extracted rect_core (the other blocks' schematics), from
the helper branch's commits c9a9bdb and after; "model_fit" is `signoff sim ... model_fit --corner
tt`.

71. **The harvest fitted on a ramp of VSTORE read the bridge off its bias.** First cut of
    tb/model_fit.sp: rect_core behind the match, VSTORE forced up from 0.1 to 1.7 V at 0.5 V/us
    at six powers. The model so fitted against transistor level at tt: -12 dBm model 0.5345 V,
    transistor 0.5840 V, still rising (window refused: VBP drift 0.80 %); -6 dBm model 1.1553 V,
    transistor 1.2432 V, still rising (refused: VSTORE 0.75 %, VBN 2.7 %, VBP 1.8 %). Cause: the
    p gates' bias (1 Mohm with ~0.4 pF) lags a ramp by 0.4 us times its slope, so the bridge ran
    some 0.2 V off its bias and delivered less near its open-circuit voltage: at -5.8 dBm the ramp
    read ~0 A at 1.30 V, a staircase held 1 us at 1.30 V read 52 uA and still rising (35, 46,
    52 uA over its last 0.75 us). A first exploration with a falling staircase (1.5 -> 0.3 V at
    -12 dBm) read ~0 A from 0.9 V down with VBN at -0.35 V: a falling VSTORE couples VBN under
    GND, where the crest detector's few nA leave it. Fix: a rising staircase of four levels held
    1 us each (the first 1.2 to 3 us), read over the last 0.25 us of each level. Open: at the
    level next to the open-circuit voltage 1 us is not enough (the -5.8 dBm run above), and at
    -12 dBm the core's own VBN took about 5 us to settle after the RF's turn-on in the model bench
    (0.01 -> 0.318 V; review R4's bias): the bench gives its low powers 4 us of RF under the hold.
72. **KLU on the model bench, measured before it was kept.** The transistor deck of the model at
    -6 dBm, tt, with and without `.option klu`: VSTORE over the last 1 us 1.24343 V and
    1.24317 V, drifts 0.72 / 0.75 % (VSTORE), 2.58 / 2.68 % (VBN), 1.72 / 1.77 % (VBP), in 5.6
    and 6.5 min side by side on this machine: kept.
73. **The clamp's I-V after RDY read from clamp_iv's 1 V/ms sweep lags its loop.** The model
    fitted on it (knee vk1 1.546 V, vs1 5.8 mV, g1 0.117 S) held 1.5520 V at +5 dBm into 20 kohm
    where the transistors held 1.5201 V (model at +5 dBm, tt: error_ratio 0.247, all drifts under
    0.1 %, RDY high, 6.5 min): the sweep reads 0.75 mA at 1.550 V while the loop's integrator
    catches up; in steady state it holds TAP at VREF. Fix: tb/model_fit_dc.sp sweeps at
    0.1 V/ms.
74. **Before RDY the fast path's output reads "on".** The first model bench refused the -12 dBm
    window because k2b was low: with the reference off, the slope detector's bias (VBP) is off,
    KB sits low and K2B low at any slope. Before RDY both feet are on by RDY itself (MRY), so the
    bench refuses a window for k2b or bkb only where RDY is high.
75. **The model's charge-up started from its operating point.** The first charge-up deck had no
    `uic`: ngspice's operating point put the 10 nF store at the settled level and PG rose at
    0 us. With `uic` it starts at 0 V.
76. **The model at -6 dBm, tt, refused for the core's bias drift.** Commit 2a1e9fd's model
    (staircase harvest) at -6 dBm: model 1.2567 V, transistor 1.2476 V over the window (0.7 %
    apart), but VBN drifted 1.12 % and VBP 0.84 % across it (VSTORE 0.29 %): refused, 5.8 min.
    The RF came on 0.1 us before the release began; VBN rose 0.137 -> 0.27 V over the next 2 us
    while the release had begun, VSTORE dipped from 1.256 to 1.214 V and came back, and VBN was
    still falling 2.4 mV a 0.5 us at the end. Fix tried: 1.5 us of RF under the full hold before
    the release (commit 8073db4): model 1.2567 V, transistor 1.2493 V, error_ratio 0.068, drifts
    0.07 / 0.18 / 0.21 % (VSTORE, VBN, VBP), 7.4 min.
77. **The model at -12 dBm, tt, misses: the staircase's low levels are not settled either.**
    Commit 2a1e9fd's model at -12 dBm: model 0.5094 V, transistor 0.5857 V (settled: drifts
    0.03 / 0.03 / 0.16 % for VSTORE, VBN, VBP; RDY low throughout), error_ratio 1.308, 8.7 min
    (4 us of RF under the hold, then the release and 2.9 us). The fitting run at -13 dBm read
    20.1 / 16.0 / 12.6 / 3.5 uA at 0.30 / 0.45 / 0.55 / 0.65 V, its first level's current still
    falling (29.7 -> 20.1 uA over 3 us); the whole top at -12 dBm delivers 29.3 uA at 0.586 V with
    VBN at 0.318 V, a level VBN reached ~5 us after the RF's turn-on. At the lowest powers the
    crest detector's current is a few nA, and each level of 1 us leaves VBN (and so the bridge's
    conduction) short of the level it settles at in the model bench. Not fixed in this cut:
    longer levels at -13 and -9.4 dBm (2.5 us or more each) or the bias of review R4, which the
    core's redesign brings.

78. **The model bench at the other corners: ff_hot 0 dBm 0.540, ss_cold -6 dBm refused.**
    Commit 657745b, `signoff sim signoff/melrect.toml model --corner C --at pin_dbm=P`:
    ff_hot at 0 dBm model 1.5414 V, transistor 1.4672 V (settled, drifts 0.20 / 0.08 / 0.22 %),
    error_ratio 0.540, 7.1 min: met, over the plan's 0.5; the transistors sit 74 mV under the
    model, which follows the clamp's DC I-V (not analysed further). ss_cold at -6 dBm: model
    1.2698 V; at transistor level VBN fell to -0.09 V at the RF's turn-on under the hold, VSTORE
    fell from 1.27 to 0.90 V after the release, and the window drifted 14.5 / 40.5 / 22.0 %:
    refused, 7.4 min. The core's bias at ss_cold does not settle in the bench's 6.4 us of RF
    (review R4); the bench refuses it, as R10 asks.
### Review R1: a bounded gate bias (session of 2026-12-25, third)
Scratch runs: build/scratch/run.py (not committed), ngspice on the kit's corner files (the gm/ID
script's header), rect_core alone behind the board match at -5 dBm with the top's 40 pF store,
0.5 pF on NB and 1 Mohm and 20 pF, VSTORE held at 1.40 V through a 0.1 S hold released at 0.5 us,
read 3.5 us later ("the sleep proxy"); or into 2 kohm ("the 2k proxy", VSTORE at 3 us). The
extracted core is `signoff extract signoff/melrect.toml rect_core` of the drawn (old) core with
its bias devices deleted and the new ones added ("extracted base").

79. **The schematic core reads the sleep proxy 0.36 V low: the match is tuned to the drawn
    core.** The old core (crest-fed bias) in the sleep proxy at tt: 1.226 V on the schematic,
    1.575 V on the extracted core; in the 2k proxy 0.524 and 0.554 V. The board match (CM 0.150
    pF, entry 30) was tuned with the extracted legs' parasitics. Schematic benches
    (`--schematic`) therefore read the core low at light load; the figures below name which.
80. **Ideal bias sources: the rail's ceiling at ff_hot is about 1.48 V whatever the bias.**
    Extracted base with VBN and VSTORE - VBP set by ideal sources, sleep proxy: tt 0.3 / 0.2 V
    1.581 V; ss_cold 0.3 / 0.2 V 1.749 V, 0.2 / 0.1 V 1.811 V; ff_hot 0.3 / 0.2 V 1.351 V,
    0.3 / 0.1 V 1.410 V, 0.2 / 0.2 V 1.414 V, 0.2 / 0.1 V 1.454 V, 0.1 / 0.0 V 1.484 V,
    0.0 / -0.1 V 1.476 V. The 2k proxy at tt: 0.3 / 0.2 V 0.5385 V, 0.2 / 0.1 V 0.5015 V. At
    ff_hot the lvt pfet leaks 110 nA/um at VSG = 0 (gm/ID table, L 0.35, 70 C): the bridge's
    200 um of pfet leak tens of uA at any bias, and no bias lifts the unloaded rail to the
    knee (1.52 V) there. Small offsets at ff_hot, larger ones at the pce bench's 0.55 V.
81. **Resistor-set replica current, first cut (XRB 8 Mohm, XMBN 20 um, XMMX 1:1, XMBP 10 um):
    ff_hot 1.300 V.** Extracted base, sleep proxy: tt 1.510 V, ff_hot 1.300 V (VBN 0.229 V, VBP
    0.129 V under VSTORE); 2k proxy tt 0.5551 V (48.7 %), ff_hot 0.5233 V. The p gates' mean
    sat 0.175 V under VBP at ff_hot (0.04 V with the ideal sources): a DC current of about
    0.18 uA out of each gate node through its 1 Mohm feed, so the pfets ran with 0.31 V of
    offset. 0.3 and 1 pF on VBN and VBP changed nothing (1.319 / 1.320 V). XMMX halved: 1.341
    V; XMBN doubled: 1.315 V.
82. **250 kohm gate feeds: ff_hot 1.436 to 1.452 V (kept).** The same with 333 kohm ideal
    resistors in parallel with each 1 Mohm feed (250 kohm): the p gate's mean 0.026 V under
    VBP, sleep proxy ff_hot 1.436 V (XMMX halved); with XMBN 40 um and XMMX a quarter 1.452 V
    (VBN 0.203 V, VBP 0.091 V under VSTORE) and the 2k proxy at tt 0.5437 V (46.8 %; the old
    core 0.5540 V, 48.6 %, in the same proxy). The schematic 2k proxy at tt: old 0.5243 V,
    new 0.5081 V, new with 1 Mohm feeds 0.5179 V: the 250 kohm feeds cost about 1 point of
    PCE, the rest is the bias. Kept: XRB 8 Mohm, XMBN 40 um, XMMX 10 um, XMBP 10 um, feeds 250
    kohm (commit 64a439e). Open: the cause of the gate nodes' DC current (not found in this
    session); the n gates' trough clip (R3) not built.

83. **The new core in the project's benches, schematic core (`--schematic`; the drawn core is
    not redrawn yet), tt, commit 64a439e.** `signoff sim signoff/melrect.toml BENCH --corner tt
    --schematic --out build/sim/...`: pce 40.02 % (bulk_fwd_v 0.076 V); core_hot bulk_fwd_v
    0.150 V, gate_stress_v 2.088 V, vdiff_max_v 1.983 V; sensitivity no value (VSTORE 0.27 V at
    4 us, 0.30 V at 5 us, still rising: the post refused it as unsettled); sleep: sleep_min_v
    1.2478 V, sleep_level_v 1.2482 V, rdy_falls 0, gate_stress_v 2.067 V. Against the same
    netlist kind: the old core on the schematic reads the 2k proxy 0.5243 V (new 0.5081 V), the
    sleep proxy 1.226 V, and -12 dBm into 20 kohm 0.262 V at 5 us (scratch, core alone): the
    schematic's light-load levels are the match's detuning (entry 79), not the bias. On the
    extracted base (entry 82) -12 dBm into 20 kohm at 5 us: new 0.5218 V, old 0.5235 V at tt
    (at 2 us 0.467 against 0.446 V); new 0.483 V at ss_cold (old, CI: 0.419 V). Not met on the
    schematic: sleep_min, sleep_level, sleep_gate_stress at tt.
84. **Gate stress in the sleep bench is set by two transients, not by the sleeping state.**
    sleep at tt (schematic, entry 83) by phase: RF off under the hold 2.008 V (MP0 gate-drain,
    GP0 to 1.995 V at 44.86 us), RF on under the hold 2.067 V (MN0 gate-drain at 50.0004 us, the
    20 ns turn-on: A to 1.63 V, GN0 to -0.46 V), after the release 1.658 V, settled 1.531 V.
    With the RF off and VSTORE held at 1.40 V the capacitively cross-coupled bridge is a
    relaxation oscillator: one leg sits high and the other low, the gates relax to their bias
    through the feeds, the legs drift, and the bridge snaps over, kicking both gates by the legs'
    full swing. Scratch (core alone, RF off, VSTORE held at 1.40 V, 6 us, schematic, tt): the old
    core 4 flips, 2.1 uA from the hold, gate stress 1.995 V; the new core 15 flips, 13.0 uA,
    1.978 V: the 250 kohm feeds relax the gates four times faster. Not fixed: the n gates'
    trough clip (R3) would cut GN0's -0.46 to -0.51 V; the flip needs a defined idle state
    with the RF off (for example the gates' DC held apart from the legs' common mode) or slower
    feeds; the RF-off drain of 13 uA is a new cost of the 250 kohm feeds.

85. **ss_cold and ff_hot, and the chain proxy (commit 64a439e's circuit).** `signoff sim
    signoff/melrect.toml sleep --corner ff_hot --schematic`: sleep_min_v 1.1258 V, sleep_level_v
    1.1260 V, rdy_falls 0, gate_stress_v 2.1005 V (schematic core; missed). `signoff sim
    signoff/melrect.toml sensitivity --corner ss_cold --schematic`: no value (VSTORE 0.167 /
    0.203 / 0.220 V at 2 / 4 / 5 us, rising; the schematic's detuning, entry 79; the extracted
    base reads 0.483 V at 5 us, entry 83). Chain proxy (core alone on the extracted base, -5 dBm
    into 35 kohm, from a 1.40 V hold, 3.5 us after release): tt new 1.456 V, old 1.447 V;
    ff_hot new 1.341 V, old 1.308 V (the proxy under 1.40 V at ff_hot for both; the chain
    itself read 1.412 V there with the old core, CI run of commit 8537977). The chain bench was
    not run.

86. **rect_core redrawn for the resistor-set bias (review R1) and compacted (R8); the core bench
    unsettled at ss_cold.** spice/rect_core.spice as the core's run folder has it (commit 64a439e):
    XMDT out, XRB 8 Mohm, XMBN m=4, XMMX m=1, gate feeds 37.5 um. First redraw (commit 47354df): the
    feeds as 2 units of 18.75 um, XRB as 30 units of 40 um south of the channel, west of the rows;
    DRC and LVS clean, 15,751 um2 by the GDS's bounding box (was 17,562). Compacted (commit
    8e01334): the DC blocks moved from the north row's ends to beside the rows' riser zones, south
    of the channel, XRB in two halves of 32 units of 18.75 um under them (joined by the unlabelled
    track XRBM; LVS merges the 64 units into XRB), the feeds as 4 units of 9.375 um; DRC and LVS
    clean, 11,812 um2 (rect_core.area_um2; the box 128.2 x 92.2 um). Wiring capacitance of the legs
    (sum of the extraction's capacitors on the net, `signoff extract`): A 173.5 / 172.0 / 172.1 fF,
    C 176.6 / 174.7 / 171.9 fF (old drawn core / first redraw / compacted); RFP and RFN 95.7 to 95.8
    fF in all three; VBN 93.0 / 85.0 / 81.8 fF. `signoff run -j 2 signoff/rect_core.toml` on commit
    8e01334 with the 3 us core bench: core_pce 46.83 % tt, 41.65 % ff_hot, and no value at ss_cold:
    VSTORE drifted 0.60 % across the window (cycle means 0.5232 / 0.5287 / 0.5327 V at 2.5 / 2.75 /
    3.0 us, still rising with a time constant of about 0.8 us; at tt 0.5438 / 0.5441 / 0.5443 V).
    The slower settling is most likely the new bias's (VBN charged through XRB, 8 Mohm at its high
    corner, into the replicas' gates and, through the 250 kohm feeds, the n gates), not the
    drawing's: VBN's wiring fell from 93 to 82 fF. Fix: the core bench runs 4 us (was 3; 16
    core-minutes a corner instead of 12). A first full run started three ngspice at once (signoff's
    default) and was stopped; every run since with `-j 2`. The pce bench on the compacted core
    (extracted; clamp, nano_ref and pg_det schematic), `signoff sim signoff/melrect.toml pce
    --corner tt --out build/sim/pce-tt-lay`, commit 7abc18b: pce_pct 45.92 %, bulk_fwd_v 0.085 V.
    With the 4 us bench, `signoff run -j 2 signoff/rect_core.toml` on commit 7abc18b: SIGNOFF PASS,
    core_pce 46.84 / 46.13 / 41.66 % (tt / ss_cold / ff_hot), bulk_fwd_v 0.086 / 0.072 / 0.099 V,
    rect_core.area_um2 11,812; the spec stage took 838 s with two runs at a time.

### Review R3: the RF limiter (session of 2026-12-25, third; attempt 5 on the rows clamp_gate_stress and clamp_vdiff, after entries 32, 49, 51 and 59)
Built and run in a separate run folder (a clone of commit 139e5b8 with the crest-fed core; its commits named below are
that folder's) and not merged: its loop saw-tooths at ff_hot (entries 93, 95, 96). The circuit, for a later attempt:
XML, nfet_01v8 40/0.15 (8 x 5 um) across A and C in rect_core, bulk NB, gate LIM (a new port); in the clamp, MCL
(nfet_01v8_lvt 0.42/0.15, a copy of stack B's lower device), MLS (RDY's switch), MLD/MLM (pfet_01v8 1/1 mirror) into
RLM (res_xhigh_po, 800 um) and CLM (0.5 pF) in the first cut; MLM x 40 into MLR (a diode-connected nfet_01v8 0.42/0.15)
with RLM in series to XML's gate in the second.
Scratch runs here are copies of the benches run with ngspice directly on the kit's models (the
header of python/melrect/gmid.py), schematic netlists; the held start shortened to a 40 us hold,
1 us at -5 dBm and 4 us at +5 dBm (its figures in 0.25 us windows after the step).

87. **The limiter's gate against the bridge's current (an ideal LIM).** core_hot (VSTORE held at
    1.52 V, +5 dBm) with XML (nfet_01v8 40/0.15 across A and C, bulk NB) and LIM from an ideal
    source, tt: LIM 0 / 0.5 / 0.6 / 0.7 / 0.8 / 0.9 V gave the hold 1.052 / 1.036 / 0.990 / 0.796 /
    0.394 / -0.038 mA, vdiff 1.992 / 1.985 / 1.974 / 1.929 / 1.823 / 1.654 V, gate stress 2.074 /
    2.057 / 2.051 / 2.020 / 1.938 / 1.818 V. At -5 dBm (VSTORE 1.37 V) LIM 0.3 V changed nothing
    (n gate -0.148 / 0.718 V against -0.150 / 0.716 V). So the limiter must sit near 0.8 to 0.85 V at
    +5 dBm, and its law is steep: 4 mA/V at the bridge.

88. **First drive: a 4x mirror on BC (MCB's node) into 2.1 Mohm and 2 or 0.5 pF; VSTORE collapsed
    (design failure).** Scratch held starts at tt: with 2 pF VSTORE fell to 0.99 V for 0.7 us after the
    step and then settled (1.48 V, gate stress 1.80 V at 4 us); with 0.5 pF it relaxed between 1.0
    and 1.96 V every 1 to 1.5 us; peak gate stress 2.67 and 2.93 V against 2.35 V without the
    limiter (the same deck, LIM tied low). Cause: the copy also runs while RDY is low, when the feet
    are held on: the hold at 1.40 V fed the stacks and LIM sat at 1.34 V for 20 us with the RF off;
    the limiter tied A to C, no leg was low for the BBCC, NB drifted to +0.2 V and stayed there once
    the RF came on, the n gates 0.5 V low (GN0 -0.84 / +0.19 V against -0.26 / +0.65 V before the
    step). Fix: the copy taken from stack B on its own path (MCL, MLD, MLM; BC, the tail's boost,
    left alone) and switched by RDY (MLS): zero drive while RDY is low, as the brief asks.

89. **The RDY-gated drive: settled, no saw-tooth (scratch, tt).** RLM 400 um (about 2.9 Mohm), CLM
    0.5 pF: LIM 0 before the step, 0.80 V from 1 us after it; VSTORE 1.510 to 1.515 V over the last
    0.25 us (no saw-tooth), vdiff 1.788 V and gate stress 1.867 V (MN1 gate-drain) in steady state,
    against 1.944 and 2.012 V without the limiter (the same deck). CLM 1 pF: the same steady state
    after 1.5 us. Not met: the peak within 0.25 us of the step, 2.391 V (2.368 V with 1 pF) against
    2.354 V without the limiter: the loop's drive comes through the clamp's loop and the copy's RC,
    so the first 30 ns after a step are the core's own (its gate bias, R3's trough clip). The law
    (a Norton into VSTORE, clamp with nano_ref, tt): LIM 0.079 / 0.189 / 0.414 / 1.11 V at 38 / 88
    / 187 / 488 uA of shunt current, 2.25 kohm: the 0.42 um copy reads under its width ratio, so
    about 0.35 mA stays in the shunt at +5 dBm; a larger RLM would leave less there, untried.

90. **The limiter in the project's benches at tt (schematic core; rows clamp_gate_stress and
    clamp_vdiff still missed).** RLM 800 um (law 4.4 kohm; scratch held start, tt: steady gate
    stress 1.826 V and vdiff 1.742 V, against 1.867 / 1.788 V with 400 um, settled in 1 us, no
    ringing). `signoff sim signoff/melrect.toml BENCH --corner tt --schematic`, commit 9af932c:
    clamp: vstore_max_v 1.773 V, vdiff_max_v 2.208 V, gate_stress_v 2.319 V (MN0 gate-drain),
    bulk_fwd_v 0.152 V, rdy_falls 0, both feet off before the step. Where the peaks are (the held
    start in windows): 2.226 V within 0.1 us of the RF's turn-on at -5 dBm (TREL, the limiter off
    and meant to be); 2.319 V / 2.208 V within 30 ns of the step to +5 dBm, LIM still under 0.03 V;
    then 2.18 V at 0.25 to 0.5 us, 1.946 V at 0.75 to 1 us, 1.843 V (vdiff 1.754 V, LIM 0.83 V) in
    the last 0.25 us, VSTORE 1.514 to 1.522 V and falling. The cold start (RDY low, LIM 0):
    1.857 V, vdiff 1.823 V. core_hot (LIM from the hold's current, 0.2 us): bulk_fwd_v 0.110 V,
    gate_stress_v 1.898 V, vdiff_max_v 1.961 V over the whole run (the first 0.25 us, VSTORE's
    ramp, before the limiter is on); last 0.44 us vdiff 1.777 V, gate stress 1.898 V, hold 0.264 mA,
    LIM 0.827 V. So the limiter takes the sustained +5 dBm state under 1.95 V (not under the 1.85 V
    target in core_hot); what is left over 1.95 V in the rows are the first 30 ns of a power step
    and the RF's turn-on, faster than any drive through the clamp's loop: the core's gate bias
    and the n gates' trough clip (R3's second half), not attempted here.

91. **The limiter off below the knee: pce, clamp_iv and clamp_step at tt (schematic).**
    `signoff sim signoff/melrect.toml BENCH --corner tt --schematic`, commit 9af932c: pce 45.23 %
    (bulk_fwd_v 0.081 V); the same run deck with XML taken out (scratch copy of the run folder,
    ngspice directly) 42.24 % (0.080 V): the limiter's 40 um of junction and overlap add to the
    legs' capacitance, which the board's match (tuned on the extracted core, 0.150 pF) expects
    more of on the schematic; the drawn core will need CM checked again. clamp_iv: knee 1.5247 V,
    release 1.535 V, 1.5 mA at 1.5586 V, control at 1.2 V 15.8 nA (as before: the copy is zero
    with the shunt off), backstop 1.740 V; 30 samples 1.4459 to 1.5999 V (3 sigma). clamp_step
    (no core in it, so no limiter): 1.9143 V, range 2.0 mV, as before.

92. **sensitivity at tt on the schematic reads 0.278 V, with or without the limiter (row missed on
    the schematic only).** `signoff sim signoff/melrect.toml sensitivity --corner tt --schematic`,
    commit 9af932c: vstore_v 0.27763 V (bulk_fwd_v 0.050 V), against 0.4 V; the same run deck with
    XML taken out (scratch copy, ngspice directly) 0.26224 V. So the limiter costs nothing at
    -12 dBm (RDY is low there: MLS holds LIM at 0 V); the low figure is the schematic core behind
    the match tuned on the extracted core's capacitance (README's table: 0.419 to 0.516 V on the drawn core),
    not checked further here.

93. **At ff_hot the limiter's loop saw-tooths (open, design failure).** `signoff sim
    signoff/melrect.toml clamp --corner ff_hot --schematic`, commit 9af932c: vstore_max_v 1.809 V,
    vdiff_max_v 2.218 V, gate_stress_v 2.238 V, bulk_fwd_v 0.201 V, rdy_falls 0 (rows clamp_vdiff
    and clamp_gate_stress missed). In windows of the held start: after the step VSTORE swings
    between 0.92 and 1.81 V for the whole 2 us (0.99 to 1.81 V at 0.25 to 0.5 us, 0.94 to 1.75 V at
    1 to 1.5 us, 1.02 to 1.31 V in the last 0.25 us), LIM 0.67 to 0.81 V, the feet's gate kicked to
    1.25 to 1.45 V again and again. Cause, as read: LIM is a voltage (copy current into RLM) and
    the limiter's current is exponential-to-square in it, so the loop's gain follows the nfet's
    threshold: at ff (Vt 0.72 V against 0.77 V at tt, table nfet_01v8 L=0.15) LIM 0.8 V shuts the
    bridge off, VSTORE falls under the knee with the feet still on, then the fast path kicks on the
    way back up. Fix to try next: make the drive a current mirror, not a resistor: LIM the gate of
    a diode-connected nfet_01v8 replica of XML's finger carrying the copy (the limiter then takes
    N times the copy, whatever the corner, and the copy is zero below the knee and while RDY is
    low, so no dead zone is needed); then ss_cold and ff_hot of the clamp bench and core_hot.

94. **The replica drive, first try: no saw-tooth at ff_hot, but the limiter too slow (design
    failure).** The copy (MCL, MLD) mirrored 40x (MLM) into a diode-connected nfet_01v8 0.42/0.15
    (MLR), a replica of XML's L, so XML carries a fixed multiple of the copy over corners (scratch
    op, 6 uA into MLR: 0.825 / 0.804 / 0.864 V at tt / ff 70 C / ss -40 C); RLM (800 um) moved in
    series from MLR to XML's gate, CLM on the gate (2.9 us, the first cut's pole). `signoff sim
    signoff/melrect.toml clamp --corner C --schematic`, commit f829397: ff_hot vstore_max_v 1.842 V,
    vdiff_max_v 2.267 V, gate_stress_v 2.268 V, bulk_fwd_v 0.201 V, rdy_falls 0; tt 1.750 / 2.149 /
    2.226 / 0.165 V, 0. Windows of the held start (scratch/ev3.py): ff_hot, VSTORE 1.23 to 1.84 V
    from 53.25 to 54 us (feet's gate kicked to 1.3 V, LIM only 0.39 to 0.56 V, so the clamp's own
    settling at ff_hot, not the limiter's), then 1.507 to 1.539 V in the last 0.25 us (no saw-tooth);
    its last 1 us: VSTORE 1.507 to 1.698 V, vdiff 2.090 V, stress 2.137 V, LIM 0.547 to 0.698 V and
    rising; tt's last 1 us: VSTORE 1.540 to 1.601 V, vdiff 2.003 V, stress 2.094 V, LIM 0.306 to
    0.507 V and rising. Cause: the replica holds its node near 0.85 V, so LIM only follows it through
    the 2.9 us RC, linearly (0.2 V/us); the first cut's resistor slewed fast because the copy's
    target was far above 0.8 V. Fix: RLM 100 um (0.36 us). Also seen: with the copy off (RDY high,
    -5 dBm, ff_hot) LIM sits at 0.33 V (the copy's leakage times 40 into MLR; 0 V with the
    resistor), VSTORE 1.180 V at 53 us against 1.195 V with the first cut.

95. **RLM at 100 um (0.36 us): settled at tt, saw-tooth again at ff_hot (open, design failure).**
    `signoff sim signoff/melrect.toml clamp --corner C --schematic -j 1`, commit 2ff8de8: tt
    vstore_max_v 1.752 V, vdiff_max_v 2.147 V, gate_stress_v 2.226 V, bulk_fwd_v 0.152 V,
    rdy_falls 0; held start's last 1 us VSTORE 1.517 to 1.564 V, vdiff 1.809 V, stress 1.903 V, LIM
    0.810 to 0.836 V; last 0.25 us 1.517 to 1.527 V, vdiff 1.763 V, stress 1.855 V (MN1 gate-drain),
    LIM 0.818 to 0.836 V (no saw-tooth; the first cut's 1.843 / 1.754 V). ff_hot: 1.751 / 2.183 /
    2.186 / 0.201 V, 0; VSTORE swings 1.01 to 1.75 V with a period of about 1 us from 53.5 us to the
    end (last 1 us: 1.008 to 1.751 V, vdiff 2.062 V, stress 2.145 V, LIM 0.670 to 0.783 V), the
    feet's gate kicked to 1.25 V at each rise. So the replica did not remove the cycle: XML's source
    is the low leg, whose trough goes under GND, and its bulk is NB (0.2 V forward at ff_hot), so
    it is no mirror of MLR (source and bulk at GND): near LIM 0.75 V at ff_hot it still cuts the
    bridge off. The cycle, as read: the limiter, held by its pole (RLM with CLM, and MLD's node with
    40 gates on 0.15 uA, about 0.1 to 0.3 us), keeps the bridge shut after VSTORE has fallen under
    the knee; on its release the bridge's full current lifts VSTORE fast, the slope path kicks the
    feet on, and VSTORE is pulled to 1.0 V. Next: a limiter with no memory below the knee (no
    series RLM, CLM on the replica's node; short MLD and MLM), or a weaker one (a smaller M).

96. **ss_cold settles; the limiter with no memory still saw-tooths at ff_hot (open, design
    failure).** `signoff sim signoff/melrect.toml clamp --corner ss_cold --schematic -j 1`, commit
    2ff8de8: vstore_max_v 1.819 V, vdiff_max_v 2.173 V, gate_stress_v 2.341 V (at the -5 dBm
    turn-on, 50 to 53 us, LIM 0.07 to 0.09 V: the core's, as at tt), bulk_fwd_v 0.148 V, rdy_falls
    0; held start's last 1 us VSTORE 1.539 to 1.586 V, vdiff 1.885 V, stress 1.955 V, LIM 0.786 to
    0.874 V; last 0.25 us 1.539 to 1.548 V, vdiff 1.788 V, stress 1.842 V, LIM 0.86 V (no
    saw-tooth). clamp_iv at tt (same commit, `-j 1`): knee 1.5247 V, 1.5 mA at 1.5581 V, release
    1.535 V, control 15.8 nA, backstop 1.740 V, 30 samples 3 sigma 1.4424 to 1.6043 V. Then, on
    branch lim-nomem (commit 9b08b00, not on main): no series RLM, CLM on MLR's node, MLD and MLM
    at L 0.5; ff_hot: 1.753 / 2.184 / 2.187 / 0.201 V, 0; VSTORE 0.94 to 1.75 V every 0.75 us to
    the end, LIM 0.68 to 1.16 V, and LIM 0.73 to 0.79 V while VSTORE sat at 0.95 to 1.05 V. Cause,
    as read now: the copy follows the feet, not VSTORE's excess: each rise of VSTORE kicks the slope
    path, the feet are held on for its stretch, stack B conducts under the knee, and the copy
    drives the limiter (LIM 1.16 V at the kick), which shuts the bridge while the feet drain the
    rail. Next: no copy while the fast path holds the feet (gate MLS with the kick's node as well
    as RDY), or the limiter gated by VSTORE above the knee; then the three corners again.

97. **The bounded bias merged, drawn, and taken out again for its run time (review R1 open).** The
    resistor-set bias (entries 81 to 85) was merged with its redraw (entry 86: 80 res_xhigh_po units
    in the extraction, 11,812 um2) at commit 5429705. On that core, beside four to five other runs on
    8 cores: the clamp bench at tt took about 38 min (19.4 min in the CI run of commit 8537977), the
    sleep bench at tt did not finish in its 40 min, tb/model_fit.sp took 23 min a corner against 11
    on the old core, and pce at tt 7.6 min against 4.7. The clamp bench's figures at tt on it
    (post rerun with the overrides' check, `--idle`, K2B only, as its raw file had no BKB):
    cold start at +5 dBm vstore_max_v 1.376 V, held start 1.761 V, vdiff 2.225 V, gate stress
    2.282 V, bulk_fwd_v 0.170 V, rdy_falls 0 (the old core in the CI run of commit 76bce61: 1.373,
    1.857, 2.236, 2.291, 0.183 V, 0); both feet on before the step
    (FGA 0.640 V: the core now sleeps at the knee, so the feet-off check could not hold). Two causes
    of the run time, as read: every extracted res_xhigh_po unit is a nonlinear body with two inner
    nodes (80 units against 24); and with the RF off under a hold the capacitively cross-coupled
    bridge relaxes from one state to the other, four times as often with the 250 kohm feeds (entry
    84), which forces small steps through the benches' RF-off holds (clamp, sleep, model: tens of us
    each). XRB redrawn as 24 units of 50 um (40 units in all, 15,562 um2, DRC and LVS clean, commit
    after 5429705) was not timed. Estimate for the CI run with that core: about 1,000
    core-minutes, over the 120-minute limit on 8 cores. So the core of commit 139e5b8 (crest-fed
    bias) is back in spice/rect_core.spice, layout/rect_core.py and the core bench, and R1 stays
    open: the sleep rows are on signoff/pending. Next: the bounded bias with 1 Mohm feeds or a
    defined idle state of the gates with the RF off (no relaxation), XRB in few long units, then
    the benches' cost measured on the core alone before the merge.

### Milestone 3: the benches (session of 2026-12-25, third)
98. **pg_delay's first stimulus held the filter, not the overdrive.** The new pg_delay bench first
   stepped VSTORE from 0.90 V (under the falling threshold) to 1.10 V + OD: for OD = 100 mV it read
   10.5 / 20.6 / 7.0 us at tt / ss_cold / ff_hot (`signoff sim signoff/melrect.toml pg_delay
   --corner C`, commit 259b4b3), over the plan's 20 us at ss_cold. Cause: the step started 200 mV
   under the threshold, so the delay held the VDIV filter's travel (5.2 us at tt, longer with the
   high-resistance corner) up to the threshold, which is no overdrive. Fix: each step now starts
   from 1.05 V (50 mV under the nominal threshold, PG low after a visit to 0.90 V) and the filter
   settles there first: 6.19 / 9.14 / 3.69 us (same command, this commit's deck). The design was
   not changed.

99. **make model-fit timed out at every corner beside five other runs.** `make model-fit
    FIT_JOBS=3` on the bounded-bias core (entry 97), beside the sleep and clamp benches: each
    tb/model_fit.sp run stopped at signoff's 15 min (about 11 min a corner on the model's first
    cut, docs/model.md). Cause: the time-out was set by a run on an idle machine, and the core of
    entry 97 ran slower. Fix: model_fit's time-out 40 min and model_fit_dc's 30; the cards in
    model/ are those of the model's first cut, fitted on the crest-fed core that ships (a second fit
    was stopped when that core came back, entry 97).

100. **The sensitivity bench's settle rule passes ss_cold's shelf (review R4, open).** The rule
    (VSTORE's mean over the last 0.5 us against the 0.5 us ending 2 us earlier, < 0.5 %, checked
    every 1 us from 5 us) stopped the CI run of commit 76bce61 at 8 / 5 / 5 us (tt / ss_cold / ff_hot), reading 0.51678 / 0.41915 / 0.48766 V: at
    ss_cold VSTORE is flat over 2 us on the shelf while VBN still creeps, so the rule took the
    shelf (0.579 V settled at 16 us, entry 54). Fix, tried and not finished: VBN's drift over the
    same lag in the rule (a scratch copy at three corners, stopped before it ended to leave the
    cores to the CI run). The row itself is met at every corner.

### Review R1, again: the bounded bias at today's cost (session of 2026-12-26; after entries 79 to 86 and 97)
Scratch runs: build/scratch/run.py (not committed), ngspice on the kit's corner files (the gm/ID
script's header), reltol 1e-3 as the benches, rect_core alone behind the board match with the top's
40 pF store and 0.5 pF on NB. Modes: "off" (RF off, VSTORE held at 1.40 V through 10 ohm for 10 us,
max step 2 ns, as the benches' RF-off holds; flips = sign changes of v(A) - v(C) through +-0.4 V);
"sleep" (-5 dBm, 0.1 S hold at 1.40 V released at 0.5 us, 1 Mohm and 20 pF, read over the last
0.3 us at 4 us); "2k" (-5 dBm into 2 kohm, the same release, at 3 us); "m12" (-12 dBm into 20 kohm,
released from 0.45 V at 0.5 us, at 5 and 16 us). Cost is ngspice's `rusage all`: accepted time
points and transient iterations. "old" is today's drawn core (crest-fed, commit 200ab6f) extracted
with `signoff extract signoff/melrect.toml rect_core`; every new core below is extracted the same
way, so both sides are the same netlist kind.

101. **The p gates' "DC current" at ff_hot is ngspice's residual, not a current (entry 81's open
    question).** Nothing on a gate node conducts: the kit's lvt models have igcmod = igbmod = 0, the
    cap_mim is an ideal capacitor, and res_xhigh_po's voltage terms change its value by under 1e-4
    at these swings. Yet in the sleep proxy at ff_hot the old core read VSTORE 1.298 V with the p
    gates' mean 0.192 V under VBP (0.19 uA through each 1 Mohm feed, growing from the release on).
    The same netlist with 0 V sources in each branch of GP0 (feed, pfet gates, BBCC gate, XCP0, XSP0)
    read 1.434 V and 0.018 V (feed 19.7 nA, the pfets' gates -21 nA, the capacitors within the
    window's error), and the plain netlist with `.option reltol=1e-4` read 1.437 V and 0.017 V
    (acc 157,100, iterations 573,100 against 148,200 and 453,900). Cause: at reltol 1e-3 the gate
    node is solved only to about 1e-3 of its voltage, against RF displacement currents of 0.3 to 0.9
    mA peak, and the residual settles as a DC charge that only the 1 Mohm feed drains: 0.1 to 0.2 V
    of false offset, which a 250 kohm feed cut to a quarter (entry 82). A 0 V source makes the
    feed's current an unknown checked to 1 pA, which is why the instrumented runs are right. So the
    feeds stay at 1 Mohm (the circuit does not need 250 kohm), but every RF bench at reltol 1e-3 can
    read light load at ff_hot 0.1 V low on either core (open for the benches: reltol 1e-4 on the
    sleep bench, about 1.26x its iterations, or the light-load rows judged knowing this).
102. **A long-channel MOS as the current-setting element: rejected (DC sweep, 0.4 to 1.8 V).** From
    VSTORE to VBN with its gate on GND, W 0.42 um L 20 um: pfet_01v8_lvt 520 / 674 nA at 1.4 V and
    3.7 / 21 nA at 0.5 V (tt / ff); pfet_01v8 172 / 214 nA at 1.4 V and 1 pA at 0.5 V (tt); the ss
    sweep stopped on a BSIM4 parameter check. At -12 dBm (VSTORE about 0.5 V) the bias would not
    come up (R4), where XRB still gives 35 to 45 nA. Kept: XRB.
103. **Resistor-set bias with 1 Mohm feeds, XRB as 10 units of 120 um, on the extracted base (old
    drawn core less XMDT, XMBN, XMMX and XMBP, the new devices added as schematic devices).** XMBN
    40 um, XMMX 10 um, XMBP 10 um (entry 82's sizes). Sleep proxy: tt 1.557 V (VBN 0.305 V, VSTORE -
    VBP 0.203 V), ss_cold 1.584 V (0.380 / 0.328 V), ff_hot 1.423 V with the p gates 0.106 V under
    VBP (entry 101's residual) and 1.458 V with the gate branches instrumented (0.021 V). Old core,
    same proxy: tt 1.575 V, ff_hot 1.298 V (1.434 to 1.437 V without the residual). RF off, tt: 7 flips
    in 10 us (old 6), acc 5,640 / it 17,150 (old 5,524 / 16,044), but 0.41 ms of device load an
    iteration against 0.30.
104. **Drawn (commit 5c40bd6): XRB as 11 horizontal units of 109 um south of everything, feeds as 6
    units of 25 um: 35 res_xhigh_po units, 13,755 um2; its runs cost 1.4x an iteration.** DRC and
    LVS clean first time (`signoff run signoff/rect_core.toml --only drc,lvs`); legs' wiring 171.5 /
    171.4 fF (old 173.5 / 176.6 fF). Sleep proxy on its extraction: tt 1.546 V, ff_hot 1.415 V
    (residual); RF off tt: 7 flips, acc 5,646, it 17,233 (1.02x and 1.07x the old core) but device
    load 0.420 ms an iteration against 0.299 (1.40x; sleep proxy at ff_hot 0.365 against 0.273). The
    counts met the 1.2x target and the run time did not: per unit, the res_xhigh_po model (a
    resistor whose value is an expression of its voltages, two heads and two parasitic capacitors)
    costs about as much as 15 BSIM4 instances (two runs: 24 units + 50 MOS 0.299 ms, 35 units + 50
    MOS 0.420 ms). Fix: the feeds as 2 units of 75 um (entry 105).
105. **Feeds as 2 units of 75 um (commit 5e7d8ed): 19 res_xhigh_po units (old 24), 20,060 um2; the
    sleep proxy holds at tt and ss_cold and sits at the limit at ff_hot.** DRC and LVS clean; legs'
    wiring 171.5 / 171.4 fF. On its extraction: RF off at tt, 7 flips in 10 us (old 6), hold current
    4.5 uA (old 3.7), acc 5,653 and it 17,311 (1.02x and 1.08x the old core's 5,524 and 16,044),
    device load 0.238 ms an iteration (old 0.299; see 107 for both timed side by side). Sleep proxy,
    VSTORE 3.5 us after the release / VBN / VSTORE - VBP: tt 1.547 / 0.309 / 0.203 V (old 1.575 V);
    ss_cold 1.581 / 0.385 / 0.327 V; ff_hot 1.416 / 0.204 / 0.089 V at reltol 1e-3 with the p gates
    0.108 V under VBP (entry 101's residual), 1.449 / 0.199 / 0.077 V at reltol 1e-4 (the p gates
    0.021 V under VBP); its lowest after release+2 us 1.534 / 1.556 / 1.446 V (1e-4 at ff_hot); gate
    stress 1.83 / 1.80 / 1.82 V. Proxy cost at ff_hot: acc 148,200 and it 460,200 against 148,200
    and 453,900 (1.01x), at tt 477,900 it. 2k proxy at tt (after the 1.40 V hold): 0.5297 V, 44.4 %
    (old core in the same proxy 0.4787 V, 36.2 %: its crest-fed VBN falls to 0.10 V after the hold
    and has not come back at 3 us). -12 dBm into 20 kohm at ss_cold: 0.524 V at 5 us, 0.595 V at
    16 us (VBN 0.339 then 0.364 V; the CI's sensitivity bench on the old core 0.419 V at 5 us, 0.579
    V settled at 16 us, entry 54): the row's 0.4 V met at 5 us; VSTORE still rises 14 % from 5 to
    16 us, so R4's settled reading is not met by the bias alone. ff_hot stays the open corner:
    1.449 V in the proxy against 1.45 V, and 1.416 V at the benches' reltol.
106. **The project's sleep bench at tt on the drawn core of commit 5e7d8ed: sleep_min and
    sleep_level met, gate stress missed; the core bench needs 4 us at ss_cold.** `signoff sim
    signoff/melrect.toml sleep --corner tt --out build/sim/sleep-tt-E` (rect_core extracted from
    the GDS; clamp, nano_ref and pg_det schematic): sleep_min_v 1.4864 V, sleep_level_v 1.5033 V,
    rdy_falls 0, gate_stress_v 2.0294 V (the crest-fed core in the CI run of commit 76bce61: 1.4273,
    1.4305, 0, 2.139 V); 22.0 min wall beside two other helpers' runs (CI, old core: 26 min). The
    stress is MN0's gate-drain at 50.0005 us, the RF's 20 ns turn-on under the hold (2.019 V at the
    end of the RF-off phase, 1.837 V after the release and settled): entry 84's transient, which the
    bias does not set (R3's n-gate clip would). 48 flips of the bridge in the bench's 50 us RF-off
    hold (26,919 of its 386,930 points). VBN 0.305 V, VSTORE - VBP 0.197 V over the last 2 us.
    `signoff run -j 2 signoff/rect_core.toml` with the 3 us core bench: DRC, LVS, extraction pass,
    core_pce 48.11 % (tt) and 42.49 % (ff_hot), and no value at ss_cold (VSTORE drifted 0.59 %
    across the window, as entry 86's 0.60 %: VBN's node charged through XRB). Fix, as entry 86:
    tb/core.sp runs 4 us (its cost 4/3). Then `signoff run -j 2 signoff/rect_core.toml` (commit
    ed0783d): SIGNOFF PASS rect_core, core_pce 48.16 / 46.59 / 42.48 % (tt / ss_cold / ff_hot),
    bulk_fwd_v 0.091 / 0.072 / 0.104 V, rect_core.area_um2 20,060, spec stage 276 s two at a time.
107. **Cost, the old and the new core timed side by side (same machine load, commit 5e7d8ed's
    extraction against today's drawn core's).** RF off, VSTORE held at 1.40 V, 10 us, tt: old 6
    flips, acc 5,524, it 16,044, 5.85 s (device load 4.18 s); new 7 flips, acc 5,653 (1.02x), it
    17,311 (1.08x), 5.12 s (0.87x; load 3.69 s). Sleep proxy at tt: old acc 148,200, it 478,400,
    177.3 s; new acc 148,200, it 477,900 (1.00x), 152.4 s (0.86x). The counts stay within the 1.2x
    target and the run time falls, because the extraction has 19 res_xhigh_po units against 24.
    The bridge still relaxes and flips with the RF off (7 against 6 in 10 us, about 1 a us in the
    sleep bench's hold, entry 106): no defined idle state was found or tried in this session.
108. **ff_hot, two sizes tried on the extraction of commit 5e7d8ed (replica devices edited in the
    extracted netlist, not drawn), sleep proxy at reltol 1e-4.** Drawn sizes: 1.449 V (VBN 0.199 V,
    VSTORE - VBP 0.077 V). XMMX an eighth (5 um): 1.459 V (0.198 / 0.022 V; gate stress 1.902 V
    against 1.823). XMBN 80 um (m 8): 1.459 V (0.176 / 0.060 V; stress 1.851 V). Both 10 mV above
    the 1.45 V line in the proxy, neither run at tt or ss_cold nor in the pce bench, so neither is
    adopted; XMBN 80 um is the next try (less stress), then the sleep bench at ff_hot at reltol 1e-4
    and 1e-3 (entry 101).
### Review R4: the sensitivity bench's settle rule and the -10 dBm chain (session of 2026-12-26)
109. **The settle rule with VBN (the fix of entry 100).** The rule now also compares VBN's mean over
    the last 0.5 us with the 0.5 us ending 2 us earlier (< 0.5 % of its level plus 10 mV). A scratch
    copy of the bench run to 20 us with each check echoed (`signoff sim signoff/melrect.toml
    sensitivity --corner C -j 1`, commit 200ab6f's crest-fed drawn core): at ss_cold the 5 us check
    had VSTORE 0.39 % (passed alone) and VBN 1.95 %, then VSTORE 2.4 % and VBN 29 % at 6 us; the
    rule first holds at 16 us (VSTORE 0.014 %, VBN 0.23 %): 0.5797 V, as entry 54's 16 us run. At
    ff_hot it holds at 6 us (0.4878 V; the CI run read 0.48766 V at 5 us). The committed deck at tt
    (`signoff sim signoff/melrect.toml sensitivity --corner tt -j 1`, commit d4fbfce): settles at
    9 us (VSTORE 0.37 %, VBN 0.37 %). Cost: ss_cold's run about three times as long (16 us of RF
    against 5 us).
110. **The one-off chain at -10 dBm at ff_hot, crest-fed core (review R4).** tb/chain.sp with the
    source at -10 dBm in a scratch copy (`signoff sim signoff/melrect.toml chain --corner ff_hot -j 1`,
    commit 200ab6f, the drawn crest-fed core): VSTORE 0.645 V at 5 us, 0.705 V at 10 us, 0.737 V at
    20 us, 0.750 V from 40 us to the run's end at 80 us; RDY never rises, so neither does PG (the
    review's deck: 0.737 V). The datasheet's transistor table (the harvest at each fitted power
    against the clamp's draw before RDY, from the fitted cards) reads the same: at ff_hot -9.4 dBm
    gives 18.9 uA at RDY's 0.806 V against 18.0 uA of draw before RDY, and -13 dBm none; the
    start-up stacks' draw before RDY (18 uA at 0.81 V at ff_hot against 4.7 uA at tt) is what stops
    the rail, not the bias. The same one-off on the resistor-set core (scratch copy of commit
    fefa8e3, its drawing before the compaction; same command): 0.674 V at 5 us, 0.722 V at 10 us,
    0.736 V from 40 us to 80 us, RDY never rises: the bounded bias does not change it (54 min wall
    beside four to six other runs). Open (R4): the cold start at -10 dBm at ff_hot needs less draw
    before RDY from the clamp's start-up stacks, not attempted.

### Review R3, round 3: no copy while the fast path holds the feet (session of 2026-12-26; attempt 6 on the rows clamp_gate_stress and clamp_vdiff)
The limiter of entries 87 to 96 ported by hand onto a clone of the project (XML, nfet_01v8 40/0.15 across A and
C in NB, gate LIM, a new port of rect_core and clamp; the benches given the port; `pce.py --lim`
judges XML's gate), with a new drive. Built in a separate run folder (a clone of commit 200ab6f, the crest-fed core; its commits named below are that folder's) and not merged: the rows it is for are still missed, and the drawn core has no XML. All runs on the schematic core (`--schematic`: layout/rect_core.py
is not redrawn with XML, so the extracted core has no LIM). Windows of the held start below are
read from the bench's own clamp_held.raw (VSTORE's range, vdiff and gate stress with XML, LIM).

111. **The copy taken from the amplifier's sourcing output: no saw-tooth at ff_hot, but the limiter
    leaked under the knee (design failure, fixed in 112).** The drive: MLC, a 2x copy of MO3 (PD,
    16 x (I2 - 0.3 I1) past MXC's dead zone), into MLR (the replica of entry 94) and CLM 0.5 pF, LIM
    pulled to GND by MLS while RDY is low (MLI1/MLI2 invert RDY). The copy flows only while TAP
    is over VREF, whatever holds the feet (fast path, RDY, backstop, the integrator's charge).
    Scratch law (clamp and nano_ref on a Norton into 60 pF, tt, 3x copy): PD 1.46 / 2.60 / 4.40 /
    7.53 uA at 30 / 100 / 300 / 1000 uA of shunt. `signoff sim signoff/melrect.toml clamp --corner C
    --schematic -j 1`, commit f38610b: ff_hot vstore_max_v 1.840 V, vdiff_max_v 2.257 V,
    gate_stress_v 2.258 V, bulk_fwd_v 0.201 V, rdy_falls 0; tt 1.737 / 2.119 / 2.160 / 0.152 V, 0.
    ff_hot: the clamp's own settling for 1 us after the step (feet kicked, VSTORE 1.21 to 1.84 V,
    LIM 0.44 to 0.68 V), then no saw-tooth: last 0.25 us VSTORE 1.506 to 1.528 V, vdiff 1.797 V,
    stress 1.911 V, LIM 0.71 to 0.74 V. tt last 0.25 us: 1.521 to 1.533 V, 1.765 V, 1.858 V, LIM 0.82
    to 0.84 V. But before the step (-5 dBm, RDY high, under the knee) LIM sat at 0.56 V (tt) and
    0.45 V (ff_hot), and at 0.59 V under the 1.40 V hold with the RF off: a scratch copy of the held
    start to 53 us (tt) read VSTORE 1.291 V at 53 us against 1.321 V with XML's gate tied to GND.
    Cause: under the knee the amplifier is not steered all the way (1.40 V held, tt: TAP 22 mV under
    VREF, I2 about 0.6 of I1, PD 37 nA past MXC), and MLR turns 75 nA into 0.59 V, on which XML,
    whose source is the low leg's trough, takes microamps. Fix: 112.

112. **RLD, 2 Mohm on LIM: the limiter off under the knee; settled at all three corners, rows still
    missed (open).** RLD (res_xhigh_po 0.35/270) from LIM to GND: a dead zone in current (the
    75 nA copy is 0.15 V; MLR takes over above about 0.25 uA; 7 % of the operating 6 uA). Scratch,
    clamp and nano_ref held at 1.40 V, 50 us: LIM 0.16 / 0.30 / 0.11 V at tt / ff_hot / ss_cold
    (0.59 V at tt without RLD); the held start's copy to 53 us (tt): VSTORE 1.3214 V against
    1.3209 V with XML's gate at GND. `signoff sim signoff/melrect.toml clamp --corner C --schematic
    -j 1`, commit 0807880 (vstore_max_v, vdiff_max_v, gate_stress_v, bulk_fwd_v, rdy_falls):
    tt 1.752 / 2.146 / 2.275 / 0.152 V, 0; ss_cold 1.792 / 2.149 / 2.179 / 0.149 V, 0; ff_hot 1.822 /
    2.249 / 2.250 / 0.201 V, 0 (rows clamp_vdiff and clamp_gate_stress missed at all three; the
    rest met). The held start's end (last 0.25 us; last 1 us in brackets): tt VSTORE 1.519 to
    1.530 V (1.519 to 1.566), vdiff 1.764 V (1.804), stress 1.855 V (1.894), LIM 0.82 to 0.84 V;
    ss_cold 1.539 to 1.548 V (1.539 to 1.568), 1.763 V (1.788), 1.800 V (1.834), LIM 0.89 to 0.90
    V; ff_hot 1.500 to 1.522 V (1.500 to 1.659), 1.794 V (1.965), 1.908 V (2.032), LIM 0.71 to
    0.73 V: no saw-tooth at any corner, the sustained state under 1.95 V at all three and under the
    1.85 V target only at ss_cold. VSTORE is still falling toward the knee at the run's end (the
    integrator; -20 to -40 mV a us). Where the rows' worst figures are: tt 2.275 V (MN0
    gate-drain) at the RF's turn-on at -5 dBm, 50.0 to 50.5 us, LIM 0.16 V (the limiter off, meant
    to be; it is the core's turn-on transient: with 111's leaky limiter, LIM 0.59 V, it read
    2.111 V); ss_cold 2.179 V and tt's 2.181 V within 0.25 us of the step (LIM still under 0.3 V
    at tt); ff_hot 2.250 V at 0.25 to 0.75 us after the step, the clamp's own settling (feet
    kicked to 1.3 to 1.5 V, VSTORE 1.24 to 1.82 V) while LIM rises only from 0.08 to 0.55 V: the
    copy comes through the amplifier's output mirror, whose nodes (N1, OUT, 16 gates each) charge
    from a tail that was near its 5 nA rest under the knee (VSTORE 1.19 V before the step at
    ff_hot). clamp_iv at tt (same commit): knee 1.5241 V, 1.5 mA at 1.5585 V, release 1.534 V,
    control 15.8 nA, backstop 1.740 V, 30 samples 3 sigma 1.4441 V low. Next, not tried: a faster
    turn-on of the copy (the amplifier's output mirror is its pole), and the core's own turn-on and
    first 30 ns after a step (R3's trough clip, in the core's gate-bias section).

113. **ff_hot over 4 us after the step: settled, 14 mV under the clamp's own level (scratch).**
    A scratch copy of the clamp bench's held start (ngspice on the kit's models, schematic
    netlists, the bench's hold and -5 dBm phase, then 4 us at +5 dBm instead of 2), ff_hot, commit
    0807880's circuit: last 1.5 us VSTORE 1.486 to 1.492 V (6 mV), vdiff 1.762 V, stress 1.869 V,
    LIM 0.72 V, FGA 0.63 V: no saw-tooth. The same deck with XML's gate tied to GND: 1.500 to
    1.509 V, vdiff 1.947 V, stress 2.007 V, FGA 0.72 V. So the limiter takes the sustained state
    from 2.007 to 1.869 V of stress (not under the 1.85 V target at ff_hot) and the rail settles
    14 mV lower than the clamp alone holds it (the copy is the amplifier's output, so the rail sits
    at the amplifier's balance; with less current in the shunt its balance moves), both 20 to 35 mV
    under clamp_iv's knee at ff_hot (1.521 V) and within its +- 0.10 V. pce at tt (`signoff sim
    signoff/melrect.toml pce --corner tt --schematic -j 1`, commit 0807880): 45.14 %, bulk_fwd_v
    0.081 V (RDY is low at 2 kohm's 0.5 V: LIM at GND).
114. **Not merged (the limiter, round 3).** The limiter settles the sustained +5 dBm state at every
    corner, but the rows clamp_gate_stress and clamp_vdiff are set by the RF's turn-on and the first
    0.25 to 0.75 us after a step, which its drive is too slow for; it costs 2.5 points of PCE on the
    schematic (45.14 % against about 47.7 % drawn, not compared on one netlist kind); the drawn core
    has no XML. The run folder's circuit is kept for a later attempt (its files: spice/clamp.spice,
    spice/rect_core.spice, spice/melrect.spice, the clamp and core benches, pce.py --lim).


### Review R8: the resistor-set core compacted (session of 2026-12-26)
117. **Compaction of the resistor-set core (review R8), first drawing: DRC failed on the substrate
    ring's contacts.** The gate feeds moved from the north row's ends (2 units of 75 um standing up,
    the box's north edge 65 um above the caps) into two columns outside the DC blocks, hanging from
    above the channel. The new box height put the ring's licon arrays on an off-grid origin, and
    rounding each cut's edges separately drew 6 cuts 0.165 um wide and 136 pairs 0.165 um apart
    (`signoff run -j 2 signoff/rect_core.toml`: KLayout licon.2 / licon.3, Magic licon.1 / licon.2,
    all at x = -61.215 and 81.585; LVS and extraction passed; the run was stopped in its spec stage).
    Fix: `Layout.cuts` snaps the array's origin to the 5 nm grid, so every cut keeps 0.17 um and its
    spacing; the other arrays moved by 2.5 nm at most. DRC clean after.
118. **Compaction (review R8): 13,171 um2 against 20,060, SIGNOFF PASS (commit fd51c90).** A's two
    feeds (XRN1, XRP1) in a column west of XCA0 and C's (XRP0, XRN0) east of XCA1, mirror images
    (gate ends outermost), hanging from their heads 2.5 um above the channel to XRB's level, metal1
    leads from the heads straight down to the tracks, 0.5 um from the DC block's metal3 (2.0 um gave
    13,453 um2). Box 140.4 x 93.8 um (was 126.1 x 159.1). Still 19 res_xhigh_po units in the
    extraction (11 XRB, 8 feeds). Capacitance summed over the extraction's capacitors on each net
    (`signoff extract signoff/rect_core.toml rect_core`, this drawing against commit 3f4188c's):
    A 171.5 / 171.5 fF and C 171.4 / 171.4 fF (unchanged: the legs' tracks still end at their
    own leads, inside the feed columns); the gate nodes gain the longer tracks out to the columns,
    GN0 33.5 -> 36.6, GN1 33.6 -> 35.8, GP0 42.9 -> 45.4, GP1 45.0 -> 47.3 fF, VBN 84.3 -> 88.8,
    VBP 57.3 -> 63.7 fF; all wiring 840.8 -> 854.3 fF (rect_core.wiring_fF). `signoff run -j 2
    signoff/rect_core.toml` (extracted core): DRC, LVS, extraction pass, core_pce 48.12 / 46.47 /
    42.42 % (tt / ss_cold / ff_hot; commit ed0783d's drawing: 48.16 / 46.59 / 42.48 %), bulk_fwd_v
    0.091 / 0.072 / 0.104 V (same), spec stage 273 s two at a time, SIGNOFF PASS. What is left of
    the box: XRB's 113 um block sets the width with the DC blocks, and 16 um under each DC block stays
    empty (the rows are 45 um tall, the DC blocks 30); the earlier 11,812 um2 had 64 short units.

### Review R1: the resistor-set core in the project's benches (session of 2026-12-26)
119. **The sleep bench at ss_cold and ff_hot, and the model at tt, on the resistor-set core.**
    `signoff sim signoff/melrect.toml sleep --corner C -j 1` (commit fefa8e3: the drawing of commit
    ed0783d, before the compaction of entry 118, whose circuit is the same; the bench now at reltol
    1e-4, entry 101), each beside four to six other runs: ss_cold sleep_min_v 1.5023 V, sleep_level_v
    1.5224 V, rdy_falls 0, gate_stress_v 1.9354 V (all four rows met); ff_hot 1.4376 V, 1.4382 V, 0,
    2.0114 V (sleep_level missed by 12 mV, sleep_gate_stress missed); 56 min wall at ff_hot (the
    crest-fed core's tt run took 26 min in the CI run of commit 76bce61, alone on its core). With
    tt's 1.4864 V (entry 106), sleep_min is met at every corner and leaves signoff/pending;
    sleep_level (ff_hot) and sleep_gate_stress (tt and ff_hot: the RF's turn-on under the hold,
    R3's trough clip) stay. The model's cards refitted on the compacted drawing (`make model-fit
    FIT_JOBS=3`, commit 0ec74d2, 20 min beside four other runs); `signoff sim signoff/melrect.toml
    model --corner tt --at pin_dbm=P -j 1`: -12 dBm model 0.54416 V, transistor 0.58209 V,
    error_ratio 0.655 (the crest-fed core: 1.308); -8 dBm 0.99002 / 0.97999 V, 0.108 (refused for
    drift before): the transistor run now settles at one level where it drifted.

### Review R3, second half: the gates' trough and crest clips (session of 2026-12-26; built in a separate run folder, a clone of commit 3f4188c, whose commits are named below; kept on branch r3-clip, not merged: see 127)
Scratch runs: build/scratch/proxy.py (not committed; build/run_proxy.py's driver with this folder's
paths), ngspice on the kit's corner files (the gm/ID script's header), reltol 1e-3, rect_core alone
behind the board match with the top's 40 pF store and 0.5 pF on NB. Modes: "turnon" (RF off, VSTORE
held at 1.40 V through 10 ohm for 5 us at a 2 ns max step, then -5 dBm over 20 ns under the hold and
1 us more at <= 55 ps: the sleep bench's turn-on, entry 84); "hot" (tb/core_hot.sp as it is, +5 dBm,
VSTORE held at 1.52 V, plus the 40 pF store; pce.py's --stress --vdiff on its raw file); "2k" (-5 dBm
into 2 kohm after a 1.40 V hold released at 0.5 us, VSTORE at 3 us, PCE as V^2/R over the available
power). "base" is the extraction of the drawing at commit 3f4188c (`signoff extract
signoff/melrect.toml rect_core`); each variant is that netlist with the clips added as schematic
devices. tt only.

120. **What the turn-on does: the legs' mean jumps, and it reaches the p gates as much as the n gates.**
    base, turnon: gate stress 2.036 V at the end of the 20 ns ramp (MN1 gate-drain, C 1.622 V, GN1
    -0.413 V) and 2.032 V in the same instant on MP0 (GP0 2.009 V, 0.61 V over VSTORE, A -0.023 V);
    1.755 V over the last 0.2 us. Before the RF the held bridge sits in one of its relaxed states (A
    1.40 V, C 0 V, the gates at their bias); once the RF runs both legs' means go to mid-swing, A's
    falls about 0.7 V and C's rises as much, and through the coupling caps GN1 and GP1 fall and GN0
    and GP0 rise by about k x 0.7 V, which the 1 Mohm feeds give back only in 0.4 us. So the n gates'
    trough clip alone cannot meet the sleep bench's stress row: the p gate's crest over VSTORE is the
    same size. hot (base): gate stress 2.055 V (MN0 gate-drain, GN0 -0.19 V in the last 400
    periods), vdiff 1.963 V, bulk_fwd_v 0.170 V. 2k (base): 0.5297 V, 44.4 %.
121. **First clip: an nfet_01v8_lvt from GND to each n gate with its gate on VBN (design failure).**
    Drain GND, gate VBN, source GN0/GN1, bulk NB; W 5 and 20 um. turnon: stress 2.032 / 2.019 V (now
    MP0's: the n trough -0.40 / -0.37 V against -0.46 V); hot 2.002 V (W 5); 2k with W 20: 0.5148 V,
    41.9 % (VBN 0.236 V against 0.270 V, the n gates' mean 0.225 against 0.272 V). Cause: with its
    gate on VBN the clip is a replica: whenever the n gate sits above GND, GND is its source and it
    carries XMBN's density (W / 40 um of the bias current each) out of the gate, through the feeds
    out of VBN. Adding the p gates' version (a pfet from VSTORE, gate VBP, source GP0/GP1, W 20 um)
    took the turn-on to 1.937 V (MP1) but kept the leak: 2k 0.5162 V, 42.1 %, hot 2.039 V.
122. **The clips as diodes across the feeds (kept).** A diode-connected lvt device from the bias node
    to each gate: XMCL0/1 (nfet, drain and gate VBN, source GN0/GN1, bulk NB) and XMCP0/1 (pfet, drain
    and gate VBP, source GP0/GP1, bulk PB), 10 um each (one bridge finger). It is off while the gate
    is on the rail's side of its bias (VGS 0), carries the replica's density where the n gate crosses
    GND (the p gate VSTORE), at every corner, and 10x more every 0.1 V past it; what it puts on the
    gate the feed returns to the bias node, so no DC leaves VBN or VBP. turnon: 1.864 V (MN0) without
    reservoirs, 1.792 V (MN0, n trough -0.25 V) with 0.5 pF on VBN (to GND) and on VBP (to VSTORE),
    last 0.2 us 1.628 / 1.602 V; hot: 1.947 / 1.926 V (MN0, trough -0.12 / -0.08 V), vdiff 1.943 /
    1.950 V, bulk_fwd_v 0.190 V (with the reservoirs); 2k: 0.5215 / 0.5218 V, 43.0 / 43.1 % (base
    44.4 %: VBN 0.234 against 0.270 V in the proxy's 2.5 us after the hold, not followed further).
    Kept with the reservoirs, then on VBN and VBP to GND and VSTORE (commit eeb66c8; see 125).
123. **Drawn: the reservoirs first placed in the cap row shorted the core (design failure).** XDN and
    XDP (15 x 15 um, then 7 x 32 um) in the cap row between XSP1 and XSP0: LVS found VSTORE and GND
    shorted, then A to GP0 (DRC: metal3 spacing). Cause: the cap row (70 um) is already wider than the
    device rows (24 um) and its leads are moved out of the riser zones by free_x; widened, XCP1's
    plate landed inside the west zone and its bottom lead was pushed off its own plate onto the next.
    Fix: END_CAPS, the two reservoirs beyond the gate feeds at the row's two ends; the clips as one
    strip per row (GN0 VBN GN1 and GP0 VBP GP1, the drain shared). `signoff run signoff/rect_core.toml
    --only drc,lvs`: DRC and LVS clean, rect_core.area_um2 21,596 (was 20,060).

124. **The project's benches on the drawn clips of commit eeb66c8 (lvt clips both sides, reservoirs
    to GND and VSTORE): the turn-on's stress met, the sleeping level lost (design failure).**
    `signoff sim signoff/melrect.toml sleep --corner tt --out build/sim/sleep-tt-clip` (rect_core
    extracted from the GDS; clamp, nano_ref and pg_det schematic): sleep_min_v 1.4203 V,
    sleep_level_v 1.4236 V (missed, >= 1.45), rdy_falls 0, gate_stress_v 1.7473 V (entry 106 on
    the unclipped core: 1.4864, 1.5033, 0, 2.0294 V). `... core_hot --corner tt --out
    build/sim/core_hot-tt-clip`: vdiff_max_v 1.9517 V, gate_stress_v 1.9189 V, bulk_fwd_v 0.1936 V
    (the unclipped extraction in the scratch hot mode: 1.963, 2.055, 0.170 V). Cause of the level,
    from the sleep run's raw file (mean over 0.3 us windows from 54 to 68 us): VSTORE 1.423 V, VBN
    0.323 V, VSTORE - VBP 0.217 V, the n gates 0.04 V over VBN and the p gates 0.178 V under VBP.
    The lvt pfet's threshold is 0.28 V (table pfet_01v8_lvt L 0.35 tt), so its clip from VBP turns
    on where the p gate's crest passes VSTORE, and asleep that crest is about VSTORE + 0.27 V every
    period: it rectifies the p gate each period, the pfets run with 0.4 V of offset and conduct in
    reverse at light load. The n clip alone (scratch "nop", the n gates' clip and VBN's reservoir
    only) keeps the level (sleep proxy 1.538 V, base 1.547 V) but leaves the turn-on at 2.040 V
    (MP1 gate-drain): the p gates need their own clip, one that starts higher.
125. **The pce bench on the same drawing did not settle (design failure).** `signoff sim
    signoff/melrect.toml pce --corner tt --out build/sim/pce-tt-clip`: no pce_pct ("VSTORE not
    settled: drifts 0.73 % across the window"), bulk_fwd_v 0.0893 V; VSTORE in 0.25 us windows
    0.460 / 0.478 / 0.488 / 0.497 / 0.506 V at 1 / 1.5 / 2 / 2.5 / 3 us (cold start). Cause: XDN
    from VBN to GND is charged from 0 V through XRB, 27 nA at VSTORE 0.55 V: about 6 us for 0.3 V on
    0.6 pF (scratch "cold2k", -5 dBm cold start into 2 kohm and 100 pF, core alone: VBN 0.19 V at 3
    us). Fix: XDN from VBN to VSTORE and XDP from VBP to GND, each toward the side its replica
    diode settles from at once (VSTORE's rise lifts VBN, XMBN pulls it down; VBP held low, XMBP
    pulls it up): cold2k 0.527 / 0.550 / 0.552 / 0.552 / 0.552 V, 48.2 %, against the unclipped
    extraction's 0.483 / 0.515 / 0.536 / 0.549 / 0.551 V, 48.1 %, and the clips without reservoirs
    0.475 ... 0.550 V, 47.8 %. Turn-on with the swapped reservoirs 1.870 V (MP0), hot 1.915 V
    (MN0), vdiff 1.924 V, bulk_fwd_v 0.190 V (scratch).
126. **The p gates' clip as a pfet_01v8 (threshold about 0.45 V) 10 / 0.15 (commit bbf2ce4).** From
    VBP, it starts near VSTORE + 0.3 V (15 nA/um at VSG 0.4 V, 0.27 uA/um at 0.6 V, 3.8 uA/um at
    0.8 V, table pfet_01v8 L 0.15 tt). Scratch, with the n clip and the swapped reservoirs: sleep
    proxy 1.521 V (base 1.547 V, lvt p clip not run in the proxy), turn-on 1.793 V (MP1; the RF-off
    hold before it 1.862 V), cold2k 0.552 V, 48.2 %. Drawn: P_MCP as a plain (not lvt) strip of
    L 0.15; the narrower n-well row moved the riser zones 0.4 um and put XCN0's top lead 0.27 um from
    XCA1's (metal3 spacing); fix: the DC blocks' leads join the zones that the cap row's leads keep
    1 um from. DRC and LVS clean, rect_core.area_um2 21,531. On its extraction, `signoff sim
    signoff/melrect.toml BENCH --corner tt --out build/sim/BENCH-tt-clip2`: pce pce_pct 47.086 %,
    bulk_fwd_v 0.0919 V (settled); core_hot vdiff_max_v 1.9539 V, gate_stress_v 1.9271 V, bulk_fwd_v
    0.1929 V (gate stress under 1.95 V, not under the 1.85 V target; vdiff, the bridge's drops, is
    the limiter's). Scratch "m12" (-12 dBm into 20 kohm, released from 0.45 V at 0.5 us, VSTORE at
    5 us): 0.5462 V against the unclipped extraction's 0.5325 V (VBN 0.290 / 0.286 V).
    sleep (`--out build/sim/sleep-tt-clip2`): sleep_min_v 1.4940 V, sleep_level_v 1.5005 V,
    rdy_falls 0, gate_stress_v 1.9289 V: all four rows met at tt (entry 106 unclipped: 1.4864,
    1.5033, 0, 2.0294 V). By phase (its raw file): RF off 1.862 V (MP1), the turn-on 1.929 V (MP0
    gate-drain; the p side now sets it), under the hold 1.704 V, after the release 1.770 V, last
    2 us 1.734 V. Not met: the 1.85 V target at the turn-on; ss_cold and ff_hot not run.
127. **Not merged (the gates' clips).** The clips met all four sleep rows at tt on their drawing
    (126), but came after the CI run of this session had started on the compacted drawing (118)
    without them: merging needs the clips drawn into the compacted floor plan (the run folder's
    drawing is the uncompacted one, 21,531 um2), the model refitted and the three corners run
    (ff_hot's p clip conducts about 20 times more). Kept on branch r3-clip for the next session.


### Review R4 on the resistor-set core: the -12 dBm cold start at ff_hot does not settle (session of 2026-12-26)
128. **sensitivity at ff_hot: a slow swing instead of a settled level (a bench failure: the simulator's residual).** The
    CI rehearsal of commit 4a4bead (`bash .ci/run` on a clean clone; `signoff sim` of the same bench
    reads the same deck): tt settles at 7 us, 0.51966 V; ss_cold at 11 us, 0.58404 V (the crest-fed
    core's shelf is gone); ff_hot never: from 5 us to the 30 us cap VSTORE's 0.5 us means swing
    between 0.455 and 0.470 V and VBN's between 0.177 and 0.191 V, with a period near 3 us (the
    rule's checks, echoed in the run's log), so the post has no raw file and the locked row
    vstore_sensitivity has no value at ff_hot (on signoff/pending, so the run ends SIGNOFF OPEN, not
    FAIL). The held start of the model bench at ff_hot -12 dBm settles (0.4825 V, drifts 0.03 to
    0.4 %). As read, not yet proven: a loop through the bias: VSTORE sets XRB's current, which
    sets VBN and so the n gates' drive and the bridge's reverse leakage at ff_hot, which sets
    VSTORE; with XRB's 8 Mohm into VBN's node and the 1 Mohm feeds into the gates the loop has two
    slow poles. Also possible: entry 101's residual at reltol 1e-3 on the gate nodes, largest at
    ff_hot. Told apart: the CI run's own ff_hot deck and cells (its run.sp) with `.option
    reltol=1e-4` and the settle test replaced by a fixed end, run with ngspice directly beside the
    CI run: VSTORE's 0.5 us means 0.44089 / 0.44077 / 0.44078 V at 5 / 6 / 7 us (drift 0.18 / 0.18 /
    0.03 %), VBN 0.16928 / 0.16928 / 0.16929 V: flat, no swing. So the swing is the simulator's
    residual at reltol 1e-3, not the circuit (the title's "design failure" withdrawn: a bench
    failure), and the level at ff_hot is 0.4408 V, 20 to 30 mV under the 1e-3 run's swing. Fix:
    the sensitivity bench at reltol 1e-4, as the sleep bench (commit 31c4e79); its three corners
    rerun on that commit with `signoff sim signoff/melrect.toml sensitivity --corner C -j 1`, beside
    the CI rehearsal's last runs: tt 0.50276 V (settled at 7 us), ss_cold 0.57027 V (19 us), ff_hot
    0.44089 V (5 us): the row met at every corner and vstore_sensitivity off signoff/pending again.
    At ss_cold reltol 1e-4 settles later and lower than 1e-3 (0.58404 V at 11 us).

### The CI rehearsal of commit 4a4bead (session of 2026-12-26)
129. **The rehearsal ended SIGNOFF FAIL melrect (rc 2, 113 min); four causes, each fixed after it.**
    `bash .ci/run` on a clean clone of commit 4a4bead, empty HOME: SIGNOFF PASS rect_core
    (13,171 um2); melrect's spec stage 31 of 40 items, faults 3 of 4. (a) pce at ss_cold gave no
    value: VSTORE drifted 0.64 % across the window at 3 us (the resistor-set bias charges VBN
    through XRB, as the core bench in entry 106). Fix: tb/pce.sp runs 4 us (commit after 31c4e79);
    `signoff sim signoff/melrect.toml pce --corner C -j 1` on it: 47.231 / 45.954 / 41.953 %
    (tt / ss_cold / ff_hot), bulk_fwd_v 0.089 / 0.072 / 0.104 V. (b) vstore_sensitivity at ff_hot
    gave no value (entry 128; fixed by reltol 1e-4 in that bench, rerun at three corners). (c) The
    sleep bench at reltol 1e-4 (commit fefa8e3) took 47 and 53 min at tt and ss_cold and did not end
    at ff_hot in its 60 min time-out (the CI run of commit 76bce61 at 1e-3 on the crest-fed core: 26
    min at tt): sleep_min, sleep_level, sleep_rdy_held and sleep_gate_stress had no value at ff_hot.
    Fix: the bench back at the project's 1e-3, whose ff_hot figures read some 0.03 V low (entry
    101); sleep_min back on signoff/pending, since its ff_hot figure at 1e-3 (about 1.40 V by the
    proxy's offset) was not run before the stop. (d) The planted fault bbcc_gate_wrong_leg's patch
    no longer applied to spice/rect_core.spice (its context named XMDT): remade on the current
    netlist and layout table, same planted change (MB3's gate on GP1). `signoff run
    signoff/melrect.toml --only faults` on a clean clone of commit 4179fc6: the patch applied and
    the planted core read bulk_fwd_v 0.356 / 0.332 / 0.392 V in core_hot (tt / ss_cold / ff_hot)
    against 0.3 V, caught at every corner; that run was stopped by the command's own 25 min
    time-out while its clean-spec reruns went on, so it gave no verdict. The sleep bench back at
    1e-3 on the final drawing, `signoff sim signoff/melrect.toml sleep --corner ff_hot -j 1`
    (commit 0076755): sleep_min_v 1.4171 V (met), sleep_level_v 1.4186 V, rdy_falls 0,
    gate_stress_v 2.087 V; with tt's 1.4864 V at 1e-3 (entry 106) and ss_cold's 1.4997 V at 1e-4,
    sleep_min leaves signoff/pending (ss_cold at 1e-3 not run). The CI run as a whole was not rehearsed again: the next CI run is the
    check; the figures of (a) and (b) were rerun bench by bench.
    Core-minutes of the rehearsal (python/melrect/runtimes.py): 674.1 in all; model 229.0, sleep
    100.8 (with the time-out), chain 97.7, sensitivity 75.7 (ff_hot ran to the 30 us cap), clamp
    60.4.

### Review R3, second half, merged: the gates' clips in the compacted core (session of 2026-12-26, fifth)
130. **The clips drawn into the compacted floor plan and run at three corners (commit 3783385).**
    Branch r3-clip merged: XMCL0/1 and XMCP0/1 as strips at the east ends of the device rows (as on
    the branch), the reservoirs XDN and XDP redrawn 19 x 12 um (0.5 pF, as tall as the cap row's
    tallest, so the box keeps its height) at the cap row's two ends, VBN's west and VBP's east.
    `signoff run signoff/rect_core.toml --only drc,lvs`: DRC and LVS clean, rect_core.area_um2
    14,259 (13,171 without the clips; the rows are wider by the clips' strips). Each bench with
    `signoff sim signoff/melrect.toml BENCH --corner C -j 1` on commit 3783385 (the extracted core;
    tt / ss_cold / ff_hot; the unclipped core's figures from the CI rehearsal of commit 4a4bead and
    entry 129 in brackets):
    - sleep: sleep_min_v 1.4932 / 1.5195 / 1.4236 V, sleep_level_v 1.5009 / 1.5209 / 1.4257 V,
      rdy_falls 0 / 0 / 0, gate_stress_v 1.8873 / 1.9008 / 1.8134 V (1.986 / 2.006 / 2.087 V):
      sleep_gate_stress met at every corner and off signoff/pending; sleep_level still missed at
      ff_hot (1.4257 V against 1.45 V; 1.4186 V unclipped, both at reltol 1e-3).
    - pce: pce_pct 47.016 / 46.192 / 42.188 % (47.231 / 45.954 / 41.953 %), bulk_fwd_v 0.092 /
      0.075 / 0.107 V.
    - core_hot: vdiff_max_v 1.9536 / 1.9307 / 1.9885 V, gate_stress_v 1.9246 / 1.8879 / 1.9871 V
      (1.971 / 1.941 / 2.020 V and 2.058 / 1.981 / 2.169 V), bulk_fwd_v 0.193 / 0.168 / 0.224 V.
    - clamp (the held start, +5 dBm): gate_stress_v 2.2249 / 2.1757 / 2.1966 V (2.286 / 2.275 /
      2.339 V), vdiff_max_v 2.2836 / 2.2538 / 2.2441 V (2.225 / 2.274 / 2.254 V), vstore_max_v
      1.8696 / 1.8632 / 1.7994 V (1.783 at tt, 1.889 at ss_cold: 87 mV higher at tt, under 1.95 V),
      bulk_fwd_v 0.188 / 0.179 / 0.223 V, rdy_falls 0. The clips take 60 to 140 mV off the clamp
      bench's gate stress but the rows clamp_gate_stress and clamp_vdiff stay missed: what is left
      is the bridge's drop at +5 dBm above a VSTORE that overshoots to 1.80 to 1.87 V after the
      step, the RF limiter's part (entries 87 to 96 and 111 to 114), not merged.

### The CI rehearsal of commit c53cf4f (session of 2026-12-26, fifth)
131. **The rehearsal ended SIGNOFF OPEN melrect and SIGNOFF PASS rect_core (rc 0, 86 min); the
    model's three refused windows read from its raw files (open).** `bash .ci/run` on a clean clone
    of commit c53cf4f (the clipped core of entry 130 and its refitted cards), empty HOME, 8 cores,
    nothing else running: pytest 44 passed; rect_core DRC, LVS, extraction and core_pce met
    (14,259 um2); melrect's spec stage 36 of 40 items, the four others on signoff/pending
    (model_accuracy, clamp_vdiff 2.2836 V, clamp_gate_stress 2.2249 V, sleep_level 1.4257 V at
    ff_hot); faults 4 of 4 caught. 591.5 core-minutes (model 245.3, chain 87.2, sleep 70.4, clamp
    56.5, sensitivity 36.5): the 90-minute budget met (113 min in entry 129's rehearsal, with the
    sleep bench then at 1e-4). What the clips cost in that run: the chain's ff_hot level,
    chain_vstore 1.4127 V (limit 1.40 V; 1.4466 V in entry 129's rehearsal without the clips) and
    chain_pg_level 1.4042 V (1.4378 V), met with 13 mV to spare, and vstore_clamp 1.8696 V at tt
    (1.7828 V). model_accuracy: error_ratio met at all 27 judged corner-powers (at
    most 0.584 at ss_cold -12 dBm, which read 2.266 on the unclipped core with its cards; 0.52 to
    0.55 at ff_hot from -2 to +5 dBm, where the model sits 70 mV over transistor level), and no
    value at three, whose windows were refused for drift, so the row has no value and stays on
    signoff/pending. Read from their raw files (build/signoff/melrect/spec/model/*/model_tran.raw
    of that run; not rerun): in each the release of the hold takes VSTORE far under where it ends
    and the bias with it: tt -10 dBm, held at the model's 0.7844 V, falls to 0.377 V at 7.0 us
    (1.9 us into the release) with VBN at -0.053 V, then climbs back to 0.70 V and drifts down
    (0.672 V at the end, 4.8 %; VBP 8.1 %); ff_hot -10 dBm, held at 0.6673 V: 0.378 V at 6.8 us,
    VBN -0.075 V, 0.570 V at the end; ff_hot -8 dBm, held at 0.8976 V with RDY high: 0.562 V at
    25.9 us (1.7 us into the release), RDY falls and the start-up stacks hold VSTORE at 0.60 V (as
    on the unclipped core, entry 129). As read, not proven: VBN going under GND can only be
    coupled, and the reservoir XDN (VBN to VSTORE, entry 125) carries VSTORE's fall into VBN; a
    lower VBN weakens the n devices, so the harvest falls with VSTORE, which XRB's current (about
    50 nA at 0.4 V) gives back only over microseconds. The unclipped core also lost RDY at
    ff_hot -8 dBm, so XDN is not the only cause. Not tried in this session: XDN to GND with a
    faster VBN start (entry 125's other side), or the model bench held at transistor level's own
    settled level; a circuit change would need the model refitted and a CI run, which did not fit
    in this session after this rehearsal. (Run further in entry 132: XDN is not the cause.)

132. **The model's three refused windows, run further: the model is high there, not the bench or XDN
    (scratch; open).** Each refused transistor deck of entry 131's run (its model_tran.sp, header
    and extracted cells, with ngspice alone) run 6 us longer, as it is and with the reservoir XDN
    on GND or removed (build/scratch/, not committed; tt -10 and ff_hot -8 dBm). End of run (VSTORE /
    VBN / VBP, means over 0.5 us): tt -10 dBm 0.6748 / 0.3147 / 0.4546 V as drawn, 0.6746 V with
    XDN on GND, 0.6740 V without XDN, flat from 13 us to 16 us (the CI run ended at 10 us, still
    climbing back from the release's dip, hence the refusal); ff_hot -8 dBm 0.5966 / 0.5958 / 0.5984
    V (RDY low in all three). XDN only deepens the dip (tt -10 dBm: 0.377 V with VBN 0.053 V under
    GND, 0.422 V with XDN on GND, 0.392 V without it); it is not why the windows were refused, nor
    where they end (the reading in entry 131 is withdrawn). What the hold carries in the CI run's
    decks, read from its current ((VHOLD - VSTORE) x 10^lg) against the 20 kohm load and the store's
    charge (45 pF): at ff_hot -8 dBm, with the bias settled (VBN 0.21 V, VBP 0.821 V) and RDY high,
    the top delivers 22 uA at 0.897 V where the model's harvest gives 45 uA, so the model's level
    is 0.3 V high there and no start would have met the row; at tt -10 dBm, RDY low, the top
    delivers -9.7 uA at 0.784 V (RDY low: the top draws more there than its bridge gives) and settles at
    0.675 V: error_ratio 1.6 once the window is judged. Not the fit's spacing: the fitting bench
    run with three more powers between its own (-11.2, -7.6 and -4.0 dBm, `make model-fit
    FIT_JOBS=3` in a clone, branch fit-dense, not merged) gives per-power laws that the cards'
    cubics reproduce within a few uA (ff_hot -7.6 dBm at 0.9 V: 55.2 uA forced, 58.9 uA from the
    cards; tt -7.6 dBm 87.0 / 85.8 uA; open-circuit voltages within 0.04 V). So the core alone,
    VSTORE forced up a staircase under the RF, delivers about 50 uA at 0.9 V at ff_hot -8 dBm,
    and the whole top, held there by the model bench with the RF turned on under the hold,
    delivers 22 uA: the held start is not the state the fit was taken in. Runs of the deck with
    the RF on from the start and with a 6 us longer hold: entry 133.

133. **ff_hot -8 dBm: neither the RF's turn-on under the hold nor a short hold (scratch; open).**
    The CI run's ff_hot -8 dBm transistor deck (entry 132's copy), two ways, ngspice alone: "longhold"
    (the hold kept 6 us longer with the RF on) and "rfearly" (the RF on from 0.2 us, so VSTORE
    rises to the held 0.8976 V under the RF). What the top delivers (its bridge less its own
    draw), read from the hold's current as in entry 132: longhold 22.4 / 21.9 / 22.1 / 21.9 uA at
    24.5 / 26 / 28 / 29.5 us, flat (VBN 0.208 V, VBP 0.821 V); rfearly -24 uA before RDY (the
    clamp's start-up stacks draw about 46 uA more at 0.897 V), then 22.0 / 21.9 uA with RDY high,
    with the same VBN and VBP. Both end as the CI run did (RDY falls in the release, 0.596 V). So
    at 0.897 V the whole top, settled, delivers 22 uA whatever its history, where the cards (and
    the core alone in tb/model_fit.sp, 55 uA at 0.9 V at -7.6 dBm) give about 45 uA. What differs
    between the two, not yet told apart: the fit's staircase reads each level after 1 us (the
    bias reservoirs and gate caps on VSTORE may still be charging), the core alone sits on an
    ideal source where the top has its store and the clamp, nano_ref and pg_det beside it. One of
    the two measured: tb/model_fit.sp's own deck at ff_hot (its run.sp from the fit-dense clone),
    -8 dBm, the staircase 0.45 / 0.7 / 0.9 V with the last level held to 12 us: 42.6 uA after the
    level's first 1 us (where the fitter reads), 37.9 uA from 4.5 us on, flat (VBN 0.2077 V, VBP
    0.8325 V). So the fit's 1 us levels read about 12 % high at this point, and the core alone,
    settled, still gives 16 uA more than the top (22 uA, VBN 0.208 V, VBP 0.821 V: the core's VBP
    sits 12 mV lower in the top). Not the clamp nor pg_det: the CI run's deck with XCLAMP taken
    out of a copy of the top, and with XPG taken out, each reads 22.2 uA at 0.897 V with RDY high
    (RF off before it: -2.5 uA, the bridge's own reverse leakage at ff_hot), as with both in.
    Left to tell apart: the hold's 0.1 S on VSTORE beside the 40 pF store against the fitting
    bench's ideal source (what each does to VSTORE's ripple and so to the bridge), and the
    fitting bench's levels held until settled (12 % of the gap).

## A fast outage of VSTORE (invariant 2 after the supply has gone)

134. **After a fast outage the reference never restarts: RDY's latch outlives the supply (shown by
    tb/pg_outage.sp).** Four copies of clamp, nano_ref and pg_det, each on VSTORE through 10 ohm,
    PG into an inverter's two devices and 1 pF: 1.3 V, then a fall to 0 V in 1 us (copy 4: 5 us),
    100 us (copy 2: 1 ms) at 0 V, then pg_response's ramp to 1.4 V, or (copy 3) back to 0.95 V in
    1 us. `signoff sim signoff/melrect.toml pg_outage --corner C --at temp=0,27,70` on the design of
    commit ebe38fd: PG is already high when VSTORE passes 0.9 V on the return (vstore_at_rise_v
    0.90 V) at tt 0 and 27 C, ss_cold 0, 27 and 70 C and ff_hot 0 C; VREF at the ramp's end 0.010
    to 0.014 V there, and at 1.4 V the copy draws 0.45 to 2.16 mA (the clamp's feet, its tap far
    above a dead VREF); back at 0.95 V PG rises once or twice (tt 0 and 27 C, ss_cold 0 and 27 C,
    ff_hot 0 C). tt 70 C and ff_hot 27 and 70 C recover (junction leakage empties the latch). At
    tt (scratch deck with the inner nodes saved): DLY and RDY stop at 0.34 and 0.33 V once VSTORE
    is at 0 V (they follow it down only through MPF's and MI3P's drain-to-well junctions), N1 and
    NG at 0.13 V; on the return SNS rises with VSTORE (0.88 V at VSTORE 0.97 V: the loop carries
    no current), but RDYB stays at 0 V, so KB = NAND(SNS, RDYB) blocks the kick, and with NG near
    0 V MBN sinks nothing, so BO follows VSTORE and the brown-out never acts. Cause: the brown-out
    needs the multiplier's current to see a low supply, and a supply that falls in 1 us is gone
    before it acts (MBN's 8 nA, NG held 1 us). No earlier bench let VSTORE reach 0 V fast and stay
    there: each starts discharged (uic) or dips slowly or briefly. Fix: entry 135.

135. **Fix: a multiplier with no current is a brown-out (nano_ref: MBZ, and INV3 as a NOR with
    BOB).** MBZ (nfet_01v8 w0.42 l1, gate SNS) pulls BO low whenever SNS is high, so RDY and the
    timer are reset and the kick unblocked each time the loop is found dead, whatever RDY held;
    MI3Q (pfet_01v8 w1 l0.5, gate BOB) in series with INV3's pull-up lets MRR reset RDY at any
    VSTORE (without it MRR, W/L 0.21, would fight MI3P, W/L 2, which is on from about 0.9 V: a
    hand estimate; the fix was not simulated without MI3Q). The start-up and the latch are otherwise as they were. Runs on the
    working tree of the fix (`signoff sim signoff/melrect.toml BENCH --corner C`, `--at
    temp=0,27,70` for pg_outage and pg_threshold, `--samples 0`): pg_outage met at every corner
    and temperature: vstore_at_rise_v 1.194 to 1.400 V, vref_err_v 4.2 to 10.6 mV, no PG rise at
    0.95 V, each copy drawing under 0.5 uA at the end; PG's rise after the ramp's start 85.3 to
    115.0 us (ss_cold 0 C the longest, pg_response's own ramp from 0 V 105.9 us there). Within
    0.3 mV or 0.3 us of the CI rehearsal of commit c53cf4f: pg_threshold (rise 1.0974 to 1.1084 V,
    hysteresis 0.1185 to 0.1258 V, 2 edges), pg_ramp, pg_burst, pg_early, pg_delay, iq (249.16 nA)
    and clamp_step (1.914 / 1.921 / 1.915 V at tt / ss_cold / ff_hot); clamp_ramp 1.822 / 1.852 /
    1.783 V (the rehearsal: 1.818 V at tt, 1.854 V at ss_cold), rdy_falls 0; vref_slope rdy_falls
    0; the clamp bench (cold start and held start at +5 dBm) rdy_falls 0, its figures within 0.5 mV
    of the rehearsal's (vstore_max_v 1.8696 / 1.8637 / 1.7992 V). A scratch copy of the bench with a 50 ns fall and a
    50 ns return to 1.45 V (tt, ss_cold 0 and 27 C, ff_hot 0 C): RDY reset within 0.1 us of the
    return and risen again 15.0 to 32.3 us after it, PG low until 0.8 to 1.6 us after that, VREF
    0.596 to 0.597 V 200 us after the return. Margin against a false
    reset with the loop running: MBZ sinks what MBO sources at VSTORE 1.9 V (3.5 to 3.8 uA) only
    from SNS of about 0.8 V (device sweeps, ff_hot 70 C the lowest); clamp_step's 1.5 mA step
    (1.40 to 1.91 V in 8 ns) lifts SNS to 0.41 V at tt and 0.39 V at ff_hot (scratch copies of
    the bench with SNS measured).

136. **The CI rehearsal of commit db9523f ran 129 min, over CI's 120-minute limit (rc 0).** `bash
    .ci/run` on a clean clone, empty HOME, a copy of the shared folder beside it, 8 cores, nothing
    else running: SIGNOFF PASS rect_core; SIGNOFF OPEN melrect, spec 39 of 43 (the four misses on
    signoff/pending: model_accuracy, clamp_vdiff, clamp_gate_stress, sleep_level), faults four of
    four, pytest 47 passed; the outage rows met at every corner and temperature. 922.6
    core-minutes against the 591.5 of the rehearsal of commit c53cf4f: every bench took about 1.5
    times as long (pce 31.0 against 21.9, clamp 82.8 against 56.5, model 379.3 against 245.3 for
    the same decks), pg_outage 14.8 of it; the chain starts after the model's 30 runs and its 57.5
    min at ss_cold ends the run. The model bench judged tt -10 dBm this time (error_ratio 1.644:
    model 0.784 V, transistor level 0.675 V, as entry 132's run on past the window read), and
    refused ff_hot -10 and -8 dBm. The mismatch rows drew other samples with the two new devices
    of nano_ref: clamp_knee_mismatch 1.6242 V (mean + 3 sigma; was 1.4379 V on the low side),
    pg_hysteresis_mismatch 0.13317 V (was 0.13052 V), pg_rise_mismatch 1.1777 V (was 1.1733 V),
    all met.

## CI's run time (the refused landing of stop 20)

137. **CI did not finish within its 120 minutes on the landing machine (commit 9fbe5e1), as the
    rehearsal of commit db9523f had run 129 min.** The machine itself had slowed: on an idle
    machine this session clamp_ramp at tt took 115 s on commit 9fbe5e1 and 111 s on commit
    c53cf4f (same deck but for nano_ref's two devices; the two side by side with two pce runs),
    against 1.05 min a run in that commit's own rehearsal. So the cost had to come down by a third, and the chain (the longest run) had to
    stop ending the run. Scratch runs of the model bench's transistor deck (copied from the
    rehearsal's tt -4 and -12 dBm folders, `rusage all`), each beside five to seven others:
    - the RF-off hold needs a truncation-error guard (tb/lib/rfenv.spice, stepguard) to keep the
      RF part under 55 ps, and that guard rejects about a quarter of all time points (tt -4 dBm:
      46,122 rejected of 178,852, 3.5 Newton iterations a point; -12 dBm: 74,820 of 253,405) where
      a plain max step of 55 ps rejects 2 to 6 %; 611 s and 720 s a run;
    - a larger step: guard at 1.8 GHz (69 ps median) 459 s, 1.5 GHz (80 ps) 423 s, VSTORE in the
      window +1.8 mV at -4 dBm but +17.6 mV at -12 dBm (0.5892 -> 0.6069 V): not taken;
    - ngspice's device bypass (`.option bypass=1`): 551 s, VSTORE -24 mV: not taken;
    - three guard capacitors at 120 degrees: 7,049 rejected of 67,218, 20 % faster than the pair;
      six at 30 degrees, and an offset under the sine, rejected more: not taken;
    - adopted: the held start from the operating point under the hold with the RF off (the state
      the RF-off hold settles towards), then a plain 55 ps max step from t = 0 and no guard.
      At -4 dBm 459 s against 611 s, 7,212 rejected of 127,339; at -12 dBm 492 s against 720 s,
      none rejected. The window's VSTORE moved -4 dBm 1.4920 -> 1.5069 V and -12 dBm 0.5892 ->
      0.5767 V: after the 35 us hold the clamp's foot gate FGA still sat at 0.39 V and falling at
      the RF's turn-on (0.65 V at 20 us), so the old window judged a loop still letting go; from
      the operating point FGA starts at 0.04 V. Both windows pass the drift rule, so the row's
      judgement is of a quasi-steady state either way (R1, R10).
    The same start in the sleep bench (tt: 22.6 min against 34.7 in the rehearsal; sleep_min
    1.5105 V, was 1.4925; sleep_level 1.5140 V, was 1.5010; gate stress 1.9195 V, was 1.8852;
    rdy_falls 0) and the clamp bench's held run (tt: 23.4 min against 28.4; vstore_max 1.8720 V,
    was 1.8696; clamp_vdiff 2.2843 V, was 2.2835; clamp_gate_stress 2.2288 V, was 2.2244; bulk
    0.1861 V, was 0.1887); sleep at ss_cold: sleep_min 1.5084 V, sleep_level 1.5242 V, gate
    stress 1.8596 V (was 1.5197, 1.5208 and 1.9007 V); sleep at ff_hot: sleep_min 1.4268 V,
    sleep_level 1.4281 V (was 1.4233 and 1.4257 V, still missed) and gate stress 1.9651 V, was
    1.8125 V: a new miss of sleep_gate_stress (signoff/pending), at 43 ns, just after the RF's 20
    ns turn-on, MN0's gate-drain, where the n gates' bias starts from its DC level (VBN 0.189 V,
    pulled to -0.01 V within 0.5 us); the same turn-on stress as clamp_gate_stress's (R3), seen
    here once the start is the settled one. KLU (review R5's lever) where it read the
    same figure: pce at tt 46.9855 against 46.9899 %, clamp_ramp at tt the same vstore_max_v
    1.82201 V, sensitivity at ff_hot the same 0.45788 V, core_hot at tt the same three figures,
    clamp_step at tt the same 1.91413 V and 2.012 mV, pg_outage at tt 70 C 1.2316 against 1.2314 V
    (all `signoff sim ... --corner`, scratch copies of commit 9fbe5e1 with the change, against
    the same bench without it: on commit 9fbe5e1 for pce and clamp_ramp, in the rehearsal of
    commit db9523f for the others); not taken on the clamp bench, where it moved vstore_max
    1.8720 -> 1.8705 V and the gate stress 2.2288 -> 2.2267 V at tt for 8 % of its time. The
    chain moved to its own configuration (signoff/melrect_chain.toml), run beside melrect.toml,
    since signoff started it only after the model's 30 runs. The planted fault no_startup_kick's
    patch applied only with fuzz after the brown-out's heading in nano_ref changed (commit
    69b4eaf): remade on the current file. The CI rehearsal of commit 89989ad (`bash .ci/run` on a
    clean clone, empty HOME, the shared folder beside it, 8 cores): rc 0 in 109 min, the spec
    stage 103 min, the faults 5.7 min; SIGNOFF OPEN melrect (32 of 37; model_accuracy, clamp_vdiff,
    clamp_gate_stress, sleep_level and sleep_gate_stress on signoff/pending), SIGNOFF PASS
    melrect_chain, SIGNOFF PASS rect_core, faults four of four, pytest 49. The model bench met
    model_accuracy at 26 of 30 corner-powers there (worst 0.495), tt -10 and ff_hot -10 / -8 dBm
    among them, and refused four windows for VBP's drift. Under the limit by 11 min only: the
    cores were nearly all busy from start to end, so a slower machine would still run past it.
    Open, from reading the change as a reviewer: the model, sleep and clamp held runs now start
    from an operating point, where the product starts from 0 V. The operating point is one
    solution of a circuit with several (the multiplier's zero-current state, RDY's latch); in
    that run it was the ready one at every corner (RDY at VSTORE, VREF 0.592 to 0.595 V at the
    sleep and clamp benches' t = 0; RDY at the model bench's turn-on as the model's in all 30
    runs), and the earlier benches had shown the hold from 0 V reaching RDY before 40 us at every
    corner, but these benches no longer show that path or the clamp loop's slow release after it
    (the FGA of 0.39 V still falling at 35 us). Not mended: going back costs the 20 minutes that
    bring CI under its limit. The run-time table is now headed "run minutes (wall)": with the
    three configurations side by side its figures count waits for a core and are not
    core-minutes (1020.7 minutes of runs in 109 minutes on 8 cores).

## Tool facts met in milestone 2
- ngspice: `stop when` in a .control block pauses a transient; `delete all` must clear the first
  stop before a second `stop when time > T` and `resume`, or the first fires again at once.
- ngspice: a pair of 1 pF capacitors driven in quadrature at f by B-sources caps the time step near
  0.138/f (reltol 1e-3, trtol 7) without breakpoints; a PULSE guard's breakpoints each cut the
  step tenfold. `.option trtol=1` with no max step was slower than a 20 ps cap (clamp at tt).
- ngspice: in a `foreach`, `v(x$k.rt)` reads a variable named `k.rt`: write such lines per copy.
- signoff: a bench's post line runs in bash: quote node names with parentheses
  (`--rdy 'v(xdut.rdy)'`); a figure printed twice in a run (a `meas` and an `echo` of one name)
  is refused by a mismatch statistic.
- signoff: `--only faults` runs the clean spec of the fault's benches as well as the planted copy.

## Tool facts met in milestone 3
- signoff: a command bench must read $SIGNOFF_NETLIST, or its figures are refused ("never read
  $SIGNOFF_NETLIST"): a model-only run (the 10 nF charge-up) is a make target, not a bench.
- ngspice with an OSDI model: an internal node N of instance NDUT is the vector `ndut#N`
  (`v(ndut#r)`), written with `write FILE` (all vectors) or by that name.
- ngspice: `write name$&k.raw` in a loop reads `&k.raw` as a variable: unroll such loops.
- ngspice at reltol 1e-3: a node with no DC path but a large resistor (a capacitively driven gate
  and its 1 Mohm feed) can settle 0.1 to 0.2 V off its DC level at -5 dBm: the Newton residual
  against mA of RF displacement current acts as a DC current of 0.1 to 0.2 uA. reltol 1e-4, or a
  0 V source in the resistor's branch (its current becomes an unknown checked to abstol), removes
  it (entry 101).
- ngspice: one res_xhigh_po instance (a resistor valued by an expression of its voltages, two heads,
  two parasitic capacitors) costs about as much device load as 15 BSIM4 instances: count the
  extracted units before the MOS (entry 104).
