* clamp: shunt clamp of VSTORE, knee set by VREF, with a VREF-free backstop
* (architecture 2; reviews F3, F9, second review case 1; milestone-1 review M1, M3, M4)
*
* Shunt path: two stacks of two diode-connected nfet_01v8_lvt, each over its own wide nfet foot:
*   A (W = 50 um, foot FGA): on while RDY is low (cold start), when the control says "above the
*     knee", and when the backstop trips.
*   B (W = 100 um, foot FGB): on while RDY is low too, when the control says "above" with RDY high
*     (after ~0.4 us of ON), or the backstop trips. Before RDY both stacks hold the cold start at
*     +5 dBm (review F9, M2): with A alone the clamp bench's cold start reached 1.633 V at ss_cold
*     (vdiff 2.026 V), with A + B 1.491 V (1.906 V); the chain's start-up level at -5 dBm falls
*     with it (1.07 V at ff_hot before), and RDY and PG still come (chain at ff_hot: PG at 23.6 us).
*     Cost: before RDY the two stacks load a weak source: at ff_hot about 15 to 22 uA at 0.8 V
*     are needed to reach RDY (docs/failures.md, entry 56).
*   A + B carry 1.5 mA at about 1.54 V at ss 0 C (A alone: 1.71 V; review M3), 1.41 V at tt.
* Knee: the comparator of a res_xhigh_po tap (ratio 0.3976) against VREF: the knee is the trip
*   point, not a sum of Vth. clamp_iv: knee 1.526 / 1.532 / 1.519 V (tt / ss_cold /
*   ff_hot), release 1.464 / 1.462 / 1.459 V; 1.5 mA at 1.528 / 1.534 / 1.519 V (M3; CI run of
*   commit 611dcbd).
* Control ON = comparator (unstretched) OR kick (stretched ~7 us). The comparator's decision goes
*   to the feet without a stretch, so a slow harvest sees the foot let go near the release level
*   (ratio-set hysteresis, about 60 mV) instead of being held on for 7 us (milestone 1: every
*   turn-on was stretched, which drained a small harvest to the stack's level, far below the knee).
*   While ON the comparator's tail is boosted (~0.8 uA), and B joins A only after ~0.4 us of ON,
*   so a small harvest is dumped by A alone and let go of quickly: clamp_ramp at tt, 27 uA cycles
*   1.39 to 1.56 V (first cut with the reworked nano_ref: 1.23 to 1.55 V). An early boost (OUT
*   past ~0.3 V) and a slope boost (a copy of the fast path's sense current) speed the trip.
*   clamp_ramp (0.05 to 1 mV/ns and the dip), worst VSTORE 1.728 / 1.744 / 1.716 V (tt / ss_cold /
*   ff_hot); the weak spot is 0.2 to 0.3 mV/ns (108 to 162 uA), which cycles ~1.39 to 1.73 V.
* Fast path (second review, case 1): CK injects VSTORE's slope into a sense diode; MK, its half
*   copy, pulls KB down and kicks above ~0.65 to 1 mV/ns; K2B turns both feet on at once and the
*   stretcher holds ON for ~7 us.
* Backstop (M1): a pfet_01v8 with its gate on a second tap TB (0.30 VSTORE) and its source on VSTORE
*   sources into a res_xhigh_po to GND; above ~1.74 V its current lifts BK past an inverter and
*   BKB turns both feet on, whatever VREF, VBP and RDY say. Only ratios, one pfet and one resistor
*   set it: at VSG = 0.7 VSTORE the pfet works near its zero-TC density and moves little between
*   ss 0 C and ff 70 C, and the resistor's corner moves the trip the other way (high R at ss: less
*   current needed). It needs no bias: it works from cold. clamp_iv (VREF and RDY tied to VSTORE):
*   1.739 / 1.779 / 1.666 V (tt / ss_cold / ff_hot); sigma ~5 mV (6 mismatch seeds, tt).
* Control current at 1.2 V (clamp_iv): 17.7 / 12.6 / 30.3 nA (tt / ss_cold / ff_hot; budget 30).
* All devices 1.8 V; every MOS has ad, as, pd, ps (ad = as = 0.29 w, pd = ps = 2 w + 0.58).
*
* Resistors: each ratio is set in matched res_xhigh_po units of w=0.35 (drawn as units); in this
* netlist a series string of units is one instance of the summed length (same area,
* so the same mismatch), because every res_xhigh_po instance costs ngspice a nonlinear body
* evaluation (traps: res_xhigh_po is slow) and the RF benches simulate the whole top for 10^5 steps.
.subckt clamp VSTORE GND VREF VBP RDY

* ---- shunt path ------------------------------------------------------------------------
* Stack A: nfet_01v8_lvt L=0.15, 10 fingers of 5 um: 1.5 mA at 1.71 V at ss 0 C alone, ~100 uA at
* 1.25 V at tt (the start-up level under -5 dBm of milestone 1, when A was alone before RDY).
XMS1A VSTORE VSTORE X1A GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2A X1A X1A X2A GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Stack B: twice A, so A + B = 150 um: 1.5 mA at ~1.54 V at ss 0 C (scratch sweep of the stack with
* its foot on: 50 um gave 1.71 V, 150 um 1.54 V; M3 asks <= knee + 0.10 V).
XMS1B VSTORE VSTORE X1B GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2B X1B X1B X2B GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Feet: nfet_01v8 at L = 0.25: off-leak 0.13 nA per 50 um at ff 70 C, 1.2 V (L = 0.15: 1.1 nA;
* scratch sweep); on with VGS = VSTORE the foot drops < 50 mV at 3 mA (ff) under 100 um.
XMFA X2A FGA GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFB X2B FGB GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- tap: 63.55 units of w=0.35 l=650 (4.83 Mohm each): 307 Mohm, 3.9 nA at 1.2 V at tt (5.0 nA at
* ff_hot, resistors 22 % low); 160 Mohm put 9.6 nA of the control's 33.6 nA there at ff_hot.
* TAP after 24.33 units from GND, 37.67 above: ratio 0.3924 (knee 1.525 V, the middle of the
* clamp_knee rows' 1.40 to 1.65 V: at 0.3976 the knee was 1.505 V with a sigma of 35 mV over 30
* samples at tt, 3 sigma low 1.399 V; the notes below are from before that move). The comparator trips at TAP = VREF
* + a few mV (VREF 0.596 V at VSTORE 1.5 V, it rises ~25 mV/V; clamp_iv at tt): 16/39 gave a knee
* of 1.474 V, 25/62 (0.4032) 1.501 V with the first nano_ref, 1.489 V with the reworked one and
* 1.479 V with the early boost (below); 0.3976 puts it back near 1.50 V, the middle of the budget
* (milestone 1: 10/26, 1.60 V): the knee's sigma is ~25 mV (VREF's ~8 mV x 2.5, and ~15 mV of
* the clamp's own over 6 seeds with an ideal VREF), so 3 sigma is ~75 mV on each side of 1.50 V.
* TB, 18.6 units from GND (0.30), is the backstop's tap. Equal units: the ratios hold over
* corners and temperature.
XRT1 VSTORE TAP GND sky130_fd_pr__res_xhigh_po w=0.35 l=24488
XRBM TAP TB GND sky130_fd_pr__res_xhigh_po w=0.35 l=3722
XRBL TB T2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=12090
* Hysteresis: 1.55 more units (l = 1008) under the taps, shorted by MH while ON is low (ONB high),
* in series while ON is high: the ratio rises by 3.7 %, so the comparator lets go near 1.44 V, 60 mV
* under the knee (4.2 % gave 1.474 -> 1.400 V in clamp_iv at tt; milestone 1: 1.45 V under a
* 1.60 V knee). Ratio-set, like the knee.
XRB2 T2 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=1008
XMH T2 ONB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT, CTB: compensate the divider. The model lumps half of each resistor's poly-to-substrate
* capacitance at its ends (0.106 fF/um2 x 0.35 um: 37 fF per 1000 um): ~0.5 pF on TAP, ~0.3 pF on
* TB, so uncompensated taps would lag VSTORE by ~20 us. Each node needs C to VSTORE = C to GND x
* k/(1-k), gates included; set from a scratch ramp (0.5 mV/ns, tt) of two versions: TAP/VSTORE
* read +1.7 % with 13x13 um and -2.0 % with 12x12, TB/VSTORE +2.0 % with 7.7x7.7 and -1.1 % with
* 6x6. A leading TB delays the backstop (7.7x7.7: BKB fell at 1.875 V on that ramp, 6x6: 1.75 V;
* static trip 1.74 V), a lagging one trips it early on fast edges: TB is set a little under. A
* lagging TAP makes the comparator late (12.5x12.5: clamp_ramp at tt peaked 1.593 V at 0.05 mV/ns
* against 1.524 V with 13x13): TAP was set a little over. That lead lasts: the divider settles
* with ~50 us, and clamp_ramp (RDY-timed) read TAP/VSTORE 0.430 / 0.451 / 0.421 (tt / ff_hot /
* ss_cold; capacitive ratio, ON high before RDY) against 0.4123 (resistive, ON high): 20 us after
* RDY the knee still read 1.36 V at ff_hot (static 1.49 V), and a 27 uA harvest peaked at 1.434 V
* there. 12.1x12.1 (area x 0.87) set the capacitive ratio to the resistive one at tt for 0.3976;
* 12x12 keeps it for 0.3924 (C to VSTORE scales with k/(1-k), -2.2 %); the MIM and
* the poly's capacitance to substrate do not track over corners (ff_hot leads, ss_cold lags).
XCT VSTORE TAP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCTB VSTORE TB sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
* No capacitor from ON to TAP (the first cut's CHY, 17 fF): its step of 1.7 % of VSTORE came on
* top of the ratio step, so on the fast fall of a dump the comparator let go ~70 mV under the
* static release; a 27 uA harvest into 540 pF then cycled 1.51 -> 1.29 V (scratch, tt), 1.50 ->
* 1.32 V without it. The ratio step reaches TAP through the divider's own capacitances.

* ---- comparator: 5-transistor OTA, pfet input pair (inputs near 0.6 V) --------------------
* Tail: two VBP unit devices in series, 5 nA at tt (speed: the comparator is already ~1 us late;
* the fast path's sense diode has 2.5 nA of its own, below).
XMT1 CT1 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 CS  VBP CT1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tail boost while the shunt is on (ONB low): a 10/1 pfet at VBP (~0.8 uA at tt) through a switch.
* At 5 nA the comparator lets go ~0.1 us after TAP has crossed back, while the stack drains 540 pF
* at 1 to 3 mV/ns. The boost costs nothing at rest (foot off: switch off, L = 0.5 against leakage)
* and runs only while the shunt dumps an excess harvest anyway. Scratch (ideal VREF, 27 uA into
* 540 pF, tt): trough 1.224 V with a 2/1 boost, 1.247 V with 10/1.
XMTS CB1 ONB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB CS  VBP CB1 VSTORE sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Early boost: the same boost, switched on as soon as OUT starts to rise (~0.3 V, before INV1's
* ~0.57 V), so the comparator regenerates instead of slewing its last stretch at 5 nA. MEN, an lvt
* nfet (lower threshold than INV1's nfet_01v8), pulls EB down against one VBP unit (10 nA) and
* MTE turns the boost on. At rest OUT ~ 0: MEN off, no current (the unit only pulls EB to VSTORE).
* Scratch (ideal VREF, 540 pF, tt): peak at 270 uA 1.739 -> 1.610 V, at 162 uA 1.669 -> 1.644 V.
XMTE CB1 EB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEU EB VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN EB OUT GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Slope boost: MSC, a 1/11 copy of the fast path's sense diode MSD (below; W/L 0.18 against 2),
* carries ~0.2 nA at rest and 1/11 of CK x dV/dt on a rise; MSP, MSM mirror it 1:2 into the tail
* (~14 nA at 0.3 mV/ns, ~24 nA at 0.5). With 5 nA the comparator tripped late on the onset of a
* harvest under the kick's ~0.65 mV/ns: clamp_ramp at tt, a 270 uA step first peaked at 1.79 V
* (then cycled 1.42 to 1.55 V), 1.63 V with a 1/4 copy mirrored 1:1 (whose rest cost, 3.7 nA at
* ff_hot, broke the 30 nA budget), 1.655 V with this one (+2.6 nA at ff_hot: 30.3 nA, 0.3 over).
* Nothing on a fall: the dump pulls SN down.
XMSC SC SN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP SC SC VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSM CS SC VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: 2.5 nA each in W = 1 um -> 2.5 nA/um: gm/ID 19.5, gds/ID 0.14 /V (pfet_01v8_lvt L=4 tt,
* VSG 0.31 V); bulk on VSTORE lifts the source node CS above the load's VGS at ff (VSG 0.13 V).
XMP1 N1  TAP  CS VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 OUT VREF CS VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirror load: 5 nA (all of the tail, below the knee) in 2/1: gm/ID 27, VGS 0.39 V, gds/ID
* 0.25 /V (nfet_01v8 L=1 tt, 2.5 nA/um); gain about 19.5 / (0.14 + 0.25) = 50.
XMN1 N1  N1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT N1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- comparator output: OUT -> INV1 -> OUTB -> INV2 -> C2 (high: above the knee) ------------
* INV1: nfet on OUT against a weak pull-up (pfet 2/1, gate on VBP, ~0.2 uA; pfet_01v8 L=1 tt:
* 0.11 uA/um at VSG 0.94 V), so OUT sees only a 4 fF gate; no current at rest (OUT ~ 0 V).
XMI1 OUTB VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 OUTB OUT GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV2: small. Every pfet at VSG = 0 at rest has L = 0.5 (pfet_01v8 ff 70 C leaks 1.6e-3 uA/um at
* L=0.15, 4e-9 uA/um at L=0.5).
XMI3 C2 OUTB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI4 C2 OUTB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- fast path (second review, case 1): KB -> K2 -> stretcher -> OUTB3 -> K4 (kick held) -----
* Sense diode MSD, biased at 2.5 nA by four VBP units in series; CK couples VSTORE's slope into it.
* On a ramp S the diode carries 2.5 nA + CK*S; MK, a half copy (1/1 of 2/1), sinks half of that
* from KB against MIK's ~80 nA pull-up (pfet 1/1 at VBP: 8 units' W/L), so it kicks at CK*S/2 >
* ~80 nA: S > ~0.65 mV/ns (milestone 1: ~0.8; charging at -5 dBm into 500 pF: ~0.2 mV/ns), for
* 1.25 nA at rest (milestone 1: 5 nA; the control's budget). (A quarter copy against a 0.42/2
* pull-up, 17 nA, would kick at 0.27 mV/ns and pulled KB down 3 ns later: clamp_step 1.925 V.)
* Its own node KB (milestone 1: MK on OUTB) keeps the stretch off the comparator's path.
* Sense bias: four VBP units in series, 2.5 nA (milestone 1: two, 5 nA): with the backstop's rest
* current the control read 31.8 nA at ff_hot (clamp_iv); this saves 3.4 nA there. The kick's
* threshold (CK*S/4 against MIK) does not depend on it; its onset is ~2x slower.
XMSB1 SB1 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SB2 VBP SB1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3 SB3 VBP SB2 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB4 SN  VBP SB3 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD SN SN GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK VSTORE SN sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XMK KB SN GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIK KB VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INVK: KB -> K2 (high while kicking), sized as INV2.
XMIK1 K2 KB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIK2 K2 KB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INVK2: K2 -> K2B (low while kicking) for the feet's NANDs (~45 fF of gates): nfet 1/0.15.
XMIK3 K2B K2 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIK4 K2B K2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV3 with a pulse stretcher: it pulls OUTB3 down in < 1 ns (nfet 2/0.15 into CH 0.1 pF) but
* lets it up only through one VBP unit (MI5, 10 nA): ~0.1 pF x 0.7 V / 10 nA = 7 us at tt, long
* enough for the comparator (~1 us once TAP is past its trip point) to take over.
XMI5 OUTB3 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6 OUTB3 K2 GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH OUTB3 GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* MFB: Schmitt action on OUTB3: once INV4 flips, MFB snaps OUTB3 to VSTORE, so the end of the
* stretch cannot chatter on VSTORE's ripple; INV3's nfet (2/0.15) overrides it.
XMFB OUTB3 K4 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI7 K4 OUTB3 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI8 K4 OUTB3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- control: ONB = NOR(C2, K4) (low: foot on); ON = not ONB ----------------------------------
XMO1 ON1 C2 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 ONB K4 ON1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 ONB C2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO4 ONB K4 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ON: 1.5/0.5 pull-up (it drove the first cut's 17 fF CHY; now MD1..3 and the NANDs).
XMO5 ON ONB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=4.0 ps=4.0
XMO6 ON ONB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- backstop (M1): BK rises when VSTORE passes ~1.74 V, whatever VREF, VBP and RDY do ---------
* MBP: pfet_01v8 w=0.5 l=8 on TB: VSG = 0.70 VSTORE = 1.22 V at the trip (tt), ~0.19 uA there.
* Scratch sweeps of a pfet on a tap k VSTORE (trip ss 0 C / ff 70 C for a trip of 1.74 V at tt;
* rest current at 1.2 V, ff 70 C, for BK = 0.8 V across 3.5 Mohm):
*   k = 0.40 (TAP, first cut here): 1.10 to 1.12, ~3 nA per 7 Mohm; clamp_iv: 1.825 / 1.620 V
*   k = 0.30: 1.05, 7 nA;   k = 0.25: 1.025, 10 nA (p18 at L = 1 to 8 alike; hvt, lvt worse)
* Higher VSG at the trip puts the pfet nearer its zero-TC density, so it moves less over the
* corners; the resistor's corner (high R at ss) moves the trip the other way. k = 0.30 measured
* 1.780 / 1.667 V (1.068) in clamp_iv; its rest current is ~8.6 nA at ff_hot, 1.7 nA at tt, paid
* for by the fast path's halved bias (below). The price of a trip set by moderate inversion: BK
* rises only ~2.3x per 0.1 V, so INVB's threshold and BK's RC show as ~60 to 90 mV of overshoot
* on 0.5 to 1 mV/ns ramps (clamp_ramp).
XMBP BK TB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* RBK: 3.5 Mohm (l = 471): tau with BK's ~20 fF ~70 ns. 7 Mohm (first cut) doubled it and let a
* 0.7 mV/ns ramp overshoot the trip by ~0.12 V at ss_cold.
XRBK BK GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=471
* INVB: BK -> BKB (low: trip). Strong nfet (2/0.5) against a weak lvt pfet (0.42/2): threshold
* ~0.65 V (tt, clamp_ramp); the lvt pfet lets BKB follow VSTORE from ~0.4 V at power-up (no
* spurious trip while VSTORE rises from 0).
XMBI1 BKB BK VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBI2 BKB BK GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- feet -----------------------------------------------------------------------------------
* FGA = NAND4(ONB, RDY, BKB, K2B): on before RDY, with the control, on a trip, and straight from
* the kick (K2B), ~2 ns before the stretcher's 0.1 pF and the NOR have switched (clamp_step at tt:
* 1.896 V without it; with KB itself as the input, its ~70 fF of gates slowed the kick: 2.17 V).
* Drives ~0.1 pF of foot gate: pfets 3/0.5 (off at rest, L = 0.5 for leakage) charge it in ~1 ns.
XMA1 FGA ONB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA2 FGA RDY VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 FGA BKB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA7 FGA K2B VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA4 FGA ONB NA1 GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5 NA1 RDY NA2 GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA6 NA2 BKB NA3 GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA8 NA3 K2B GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OND: ON delayed on its rise only, so that stack B joins the comparator's decision only if the
* foot has been on for ~0.4 us (a harvest larger than stack A sinks near the knee: A alone carries
* ~0.5 mA at 1.5 V at tt and ss_cold, above the kick's 0.35 mA). A small harvest is then dumped
* by A alone, a third of the current, so the comparator's ~0.1 us release lag costs a third of the
* undershoot (scratch, 27 uA, tt: trough 1.247 -> 1.290 V). The kick (K2B) and the backstop (BKB)
* still turn B on at once. MD2 (2/1 at VBP, ~0.2 uA) charges CD (~0.1 pF) through MD1 while ONB is
* low: ~0.1 pF x 0.75 V / 0.2 uA = 0.4 us at tt (0.5 ss_cold, 0.3 ff_hot); MD3 resets OND at once.
* The slow edge of OND makes B's foot gate rise over ~0.1 us: a soft turn-on of B. No rest current.
XMD1 DN1 ONB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 OND VBP DN1 VSTORE sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 OND ONB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD OND GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* XB = NAND(OND, RDY): low when the control has been on for ~0.4 us with RDY high; 1 um devices
* for FGB's ~20 fF of input (at 0.42 um FGB rose ~0.7 ns after FGA).
XMX1 XB OND VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX2 XB RDY VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX3 XB OND NX GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX4 NX RDY GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FGB = NAND4(XB, BKB, K2B, RDY): ~0.2 pF of foot gate, pfets 6/0.5 on the fast inputs; RDY, slow,
* has a 1/0.5 pfet as in FGA's NAND.
XMB1 FGB XB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2 FGB BKB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB5 FGB K2B VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3 FGB XB NB1 GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 NB1 BKB NB2 GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 FGB RDY VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 NB2 K2B NB3 GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 NB3 RDY GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clamp
