* clamp: shunt clamp of VSTORE, a linear shunt loop whose knee is set by VREF, with a fast path
* and a VREF-free backstop (architecture 2; reviews F3, F9, M1, M3, M4; milestone-2 review R2)
*
* Shunt path: two stacks of two diode-connected nfet_01v8_lvt, each over its own wide nfet foot,
* A (50 um, gate FGA) and B (100 um, gate FGB, tied to FGA through a poly link): 1.5 mA at about
* 1.54 V at ss 0 C with both feet fully on, 1.41 V at tt (review M3; unchanged).
* Loop (R2): an error amplifier compares a res_xhigh_po tap of VSTORE (TAP, ratio 0.4016) with
*   VREF and drives the feet's gate FGA with a current (a symmetrical OTA); FGA integrates it, and
*   CF, a capacitor from VSTORE to FGA, adds a proportional term: the shunt's current follows the
*   excess continuously and VSTORE settles where TAP = VREF (the knee), whatever the excess. PI:
*   FGA = alpha*dVSTORE + (k*B*gm/C_FG) * integral(dVSTORE), alpha = CF/(CF + C_gates).
*   The amplifier's tail is 5 nA at rest plus a copy of stack A's current (boost), so its speed
*   follows the shunt's current and costs nothing while the shunt is off.
* Overrides, each a pfet from VSTORE to FGA (they only pull the gate up; the amplifier has it
*   back as soon as they let go, still on, as a charged integrator):
*   RDY low (cold start: both feet on until the reference runs);
*   fast path: a slope detector (CK into a sense diode) while VSTORE rises faster than ~0.65
*     mV/ns; it ends with the slope, not after a fixed stretch;
*   backstop (M1): a pfet on a second tap TB into a resistor, VREF-free, trips near 1.74 V.
* All devices 1.8 V; every MOS has ad, as, pd, ps (ad = as = 0.29 w, pd = ps = 2 w + 0.58).
* Figures (`signoff sim signoff/melrect.toml BENCH --corner C` on this netlist; the same in the CI
* run of commit 8537977):
*   clamp_iv tt / ff_hot: knee 1.525 / 1.521 V, release 1.535 / 1.536 V, 1.5 mA at 1.559 / 1.557 V,
*     control current at 1.2 V 15.8 / 27.3 nA, backstop trip 1.740 / 1.666 V.
*   clamp_step tt: first peak 1.914 V (the fast path's dead band), then held at the knee: range
*     over the last 10 us 2.0 mV (the bang-bang clamp saw-toothed 1.41 to 1.98 V).
*   clamp_ramp tt / ss_cold / ff_hot: 1.818 / 1.854 / 1.780 V, rdy_falls 0; just after RDY the
*     backstop, not the loop, catches the ramps (docs/failures.md, entry 67, open).
*   clamp bench tt: 1.857 V (held start), feet off before the step (0.087 V).
* Resistors: ratios in matched res_xhigh_po units of w = 0.35; a series string of units is one
* instance of the summed length (same area and mismatch; traps: res_xhigh_po is slow).
.subckt clamp VSTORE GND VREF VBP RDY

* ---- shunt path (unchanged) ------------------------------------------------------------
* Stack A: nfet_01v8_lvt L=0.15, 10 fingers of 5 um: 1.5 mA at 1.71 V at ss 0 C alone.
XMS1A VSTORE VSTORE X1A GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2A X1A X1A X2A GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Stack B: twice A, so A + B = 150 um: 1.5 mA at ~1.54 V at ss 0 C (M3 asks <= knee + 0.10 V).
XMS1B VSTORE VSTORE X1B GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2B X1B X1B X2B GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Feet: nfet_01v8 at L = 0.25: off-leak 0.13 nA per 50 um at ff 70 C, 1.2 V (L = 0.15: 1.1 nA).
XMFA X2A FGA GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFB X2B FGB GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* FGB follows FGA: one loop drives 150 um. A 2-square poly link (~100 ohm; with B's ~0.26 pF,
* 26 ps) keeps the two gates as separate nodes for the benches (FGA, FGB).
XRFB FGA FGB sky130_fd_pr__res_generic_po w=1 l=2

* ---- taps ---------------------------------------------------------------------------------
* 62 units of w=0.35 l=650 (4.83 Mohm each): 300 Mohm, 4 nA at 1.2 V at tt. TAP after 24.9 units
* from GND, 37.1 above: ratio 0.4016. The amplifier balances 10 mV above VREF (MXC, below), so
* 0.3924 (the bang-bang clamp's ratio) gave a knee of 1.561 V at tt (clamp_iv); 0.3924 x
* 1.561/1.525 puts it back at 1.525 V. No hysteresis: a linear loop needs none (the ratio switch
* MH and its 1008 um of the bang-bang clamp are gone; they were shorted at rest, so the ratio at
* rest is unchanged). TB, 18.6 units from GND (0.30), is the backstop's tap. Equal units: the
* ratios hold over corners and temperature.
XRT1 VSTORE TAP GND sky130_fd_pr__res_xhigh_po w=0.35 l=24117
XRBM TAP TB GND sky130_fd_pr__res_xhigh_po w=0.35 l=4093
XRBL TB GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=12090
* CT, CTB compensate the divider (poly-to-substrate capacitance, ~0.5 pF on TAP, ~0.3 pF on TB;
* C to VSTORE = C to GND x k/(1-k), gates included), set on 0.5 mV/ns ramps (tt): 12x12 put
* TAP's capacitive ratio on the resistive one at 0.3924; k/(1-k) is 3.9 % larger at 0.4016, so
* 12.2x12.2. TB a little under (a leading TB delays the backstop's trip).
XCT VSTORE TAP sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCTB VSTORE TB sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* ---- error amplifier: symmetrical OTA, pfet input pair (inputs near 0.6 V), output on FGA ------
* The output is a current into FGA, whose ~0.9 pF (feet and CF) is the loop's integrator; B = 16
* between the pair's branch currents and that current. Tail: two VBP unit devices in series,
* 5 nA at tt (the control's 30 nA budget), plus two boosts that are zero at rest (below).
XMT1 CT1 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 CS  VBP CT1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pair: 2.5 nA each in 4/4: 0.6 nA/um, gm/ID ~25 (pfet_01v8_lvt L=4 tt: 20 at 1.7 nA/um), deep in
* weak inversion for the steering at rest; 16 um2 each for the knee's sigma (VREF x 2.5 moves it).
* 1/4 steered 10 % of the tail to the VREF side at 1.2 V, 4/4 9 % (scratch, tt): the dead zone
* below does the rest. TAP side drains into N1, VREF side into OUT.
XMP1 N1  TAP  CS VSTORE sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT VREF CS VSTORE sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loads: two nfet diodes 2/1 (gm/ID 27 at 2.5 nA/um, VGS 0.39 V: nfet_01v8 L=1 tt).
XMN1 N1  N1  GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT OUT GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MXC: dead zone. A 0.3 copy of N1 takes 0.3 I1 out of OUT before the diode MN2 gets any: at rest
* (1.2 V: I2 ~ 0.1 I1 at tt, 0.15 at ff_hot) MN2 and its mirrors carry nothing: control current
* at 1.2 V 15.7 / 27.7 nA at tt / ff_hot (scratch), against 34.6 / 67.7 nA without it (8.6 nA
* in MO4 and as much in MO3 at tt). Balance moves to I2 = 1.3 I1: n UT ln 1.3 ~ 10 mV at TAP.
XMXC OUT N1  GND GND sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
* Output, B = 16: MO1 (16 x N1) sinks from FGA; MO2 (16 x OUT) through the pfet mirror MO3/MO4
* sources into FGA. At rest all the tail is on the TAP side: FGA is held at GND by up to 80 nA,
* and MO1, its drain at 0 V, carries nothing. B = 16, not 8: at 8 the gate rose at ~50 mV/us from
* GND and a 27 uA harvest into 540 pF peaked 1.75 V (scratch, tt; 16 and MBF: 1.57 V); and the
* feet must be off (< 0.1 V) within ~20 us of RDY (held starts). The split 4 x 4 (MO2 m=4, MO4 four
* times MO3) saw-toothed at 27 and 270 uA into 540 pF (1.32 to 1.67 V, scratch): kept symmetrical.
XMO1 FGA N1  GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 PD  OUT GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror 4/0.5: up to ~8 uA (boosted) at 2 uA/um, VSG ~1.0 V (pfet_01v8 L=0.5 tt: 1.98 uA/um
* at gm/ID 10), so MO2 keeps its drain above ~0.4 V at a 1.5 V rail; L = 0.5 for leakage at VSG = 0.
XMO3 PD  PD  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MBF: error boost, a ~1/20 copy of MO3 into the tail: the tail grows by m*B*I2 (m*B < 1, so it
* stays bounded) only while the VREF side carries the tail (VSTORE above the knee); zero at rest.
XMBF CS  PD  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO4 FGA PD  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Boost: MCB, a small copy of stack A's lower device (gate X1A, source X2A), carries a fraction of
* A's current (0.42/4 against 50/0.15: of the order of 1/1000 of the shunt's current); MBD/MBM
* mirror it 1:1 into the tail, so the amplifier's speed follows the excess it has to track, and
* the PI's damping (ratio of the integral to the proportional rate, both ~ the shunt's current)
* holds from 27 uA to 1.5 mA. Zero while the shunt is off.
XMCB BC  X1A X2A GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD BC  BC  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBM CS  BC  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CF: proportional path. 0.5 pF against the feet's ~0.4 pF of gate (on; less off): alpha 0.55 to
* 0.75. Damping of the PI with an integrating store: zeta = 0.5 sqrt(alpha gm_foot / C_store /
* (k B gm / CF)); a 1 pF CF was no better (scratch, tt: the larger node slows the fast path and
* the amplifier; peaks +10 to +20 mV).
XCF VSTORE FGA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ---- fast path: a slope detector that pulls FGA up while VSTORE rises fast --------------------
* Sense diode MSD, biased at 2.5 nA by four VBP units in series; CK couples VSTORE's slope into it;
* MK, a 0.21 copy (0.42/1 of 2/1), sinks from KB against MIK (0.42/1 at VBP, ~34 nA): kicks above
* ~0.65 mV/ns, as the bang-bang clamp's 1/1 pair did (80 nA), for 0.6 nA at rest instead of 1.75
* (scratch, tt; 1.1 nA less at ff_hot). The kick only holds FGA while the slope lasts: no stretch.
XMSB1 SB1 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SB2 VBP SB1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3 SB3 VBP SB2 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB4 SN  VBP SB3 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD SN SN GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK VSTORE SN sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XMK KB SN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIK KB VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INVK: KB -> K2 (high while kicking), small; INVK2: K2 -> K2B (low while kicking) for MFK.
XMIK1 K2 KB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIK2 K2 KB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIK3 K2B K2 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIK4 K2B K2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MFK: 12/0.5 charges the ~0.9 pF of FGA (gates and CF) in ~1 ns; off at VSG = 0 (L = 0.5).
XMFK FGA K2B VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- backstop (M1): BK rises when VSTORE passes ~1.74 V, whatever VREF, VBP and RDY do ---------
* MBP: pfet_01v8 w=0.5 l=8 on TB (0.30 VSTORE): VSG = 1.22 V at the trip (tt), near its zero-TC
* density; the resistor's corner moves the trip the other way. clamp_iv: 1.739 / 1.779 / 1.666 V.
XMBP BK TB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* RBK: 3.5 Mohm (l = 471): tau with BK's ~20 fF ~70 ns.
XRBK BK GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=471
* INVB: BK -> BKB (low: trip). Strong nfet (2/0.5) against a weak lvt pfet (0.42/2): threshold
* ~0.65 V; the lvt pfet lets BKB follow VSTORE from ~0.4 V at power-up (no spurious trip).
XMBI1 BKB BK VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBI2 BKB BK GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBS: the trip's pull-up on FGA (~0.9 pF of gates and CF), 6/0.5 as the bang-bang clamp's pfet on
* BKB in stack B's NAND; L = 0.5: off at VSG = 0 without leakage into the feet.
XMBS FGA BKB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- cold start: both feet on while RDY is low ------------------------------------------------
* MRY: 3/0.5 holds the feet's common gate at VSTORE while RDY is low, against the amplifier's
* sink (MO1; its tail is the reference's VBP, which has not settled then); L = 0.5 for leakage
* once RDY is high.
XMRY FGA RDY VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends clamp
