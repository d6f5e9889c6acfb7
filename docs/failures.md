# Design failures and attempts

Each entry: what failed, its cause, the fix, and the run that showed it. Runs named "scratch" were
plain ngspice runs of a copy of the bench with the kit's tt models (the same includes as the
sign-off header); all others are `signoff sim signoff/melrect.toml BENCH --corner C` from the
project's root. Rows still missed carry one entry per attempt (what was tried, the figure, the run).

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

### Row clamp_power_step (second review, case 1): attempts
- Attempt 1 (clamp first cut: dV/dt kick into a biased sense diode, 0.2 us stretcher):
  vstore_max_v = 2.86 V (limit 1.95 V), `signoff sim signoff/melrect.toml clamp_step --corner tt`.
  The first kick holds VSTORE at 1.955 V; the stack carries 1.5 mA at 1.59 V, under the knee, so
  the comparator releases the foot and the clamp cycles; each fall of VSTORE starves the sense
  diode, so later kicks come late (2.13 V, then 2.86 V).

## Tool facts met here (for the next designer)
- ngspice: `.if` inside a subcircuit with a parameter test stopped the run with a fatal error;
  a parameter named `ln` clashes with the log function.
- One bench at two corners at once collides in `build/signoff/melrect.sim.BENCH`, which each
  `signoff sim` empties first: run them one after the other.
- A bench with `post` needs the project's venv first on PATH (spicelib).
