* nano_ref: nanoamp reference of melrect: VREF (0.59 V, flat from 0 to 70 C), VBP and RDY.
*
* Ports: VSTORE GND VREF VBP RDY.
*   VREF  fractional bandgap voltage: the multiplier's PTAT current (2 I0 = 40 nA) into RA||RB
*         plus a share alpha = RB/(RA+RB) of a pnp Vbe (fed by MP5):
*         VREF = alpha*Vbe + 2*I0*(RA||RB),  I0 = V(SR)/R1 (PTAT); only resistor ratios count.
*         RA, RB fitted on runs at 0/35/70 C (tt, 1.1 V) for zero slope near 35 C and
*         0.5875 V at 27 C (pg_det's divider is set for that value).
*   VBP   PMOS gate bias of the comparators of pg_det and clamp. The UNIT DEVICE, copy it exactly:
*           XMU d VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
*         carries 10 nA at tt 27 C (MNB, a copy of MN1, sinks 10 nA into MPB, the same device).
*   RDY   VREF ready (F5). Low until the start-up has let go and a timer (one VBP unit into CD)
*         has run; then a latch holds it (review M9): DLY is pulled to VSTORE by MPF and RDYB
*         to GND by MRY, so RDY follows VSTORE through any edge. Only the brown-out resets it
*         after that: VSTORE below ~0.7 to 0.9 V (the reference's own minimum), or the
*         multiplier carrying no current (SNS high) at any VSTORE.
*
* Matching (review M4). The first cut's VREF sigma was ~30 mV: its PMOS mirrors (pfet_01v8_lvt
* w=1 l=8, sigma(Vth) = 10.9 mV*um/sqrt(8 um2) = 3.9 mV) ran in weak inversion, where 3.9 mV is
* 3.9/(n*UT = 35 mV) = 11 % of current per device, and VREF's PTAT part (0.30 V) took the
* MP3/MP2 ratio and, through ln(I1/I2), the MP1/MP2 ratio. Here every PMOS of the mirror has a
* res_xhigh_po in its source dropping V_D = 0.2 V: a Vth error now moves the current by
* dVth/(n*UT + V_D) = 3.9/235 = 1.6 % per device, the ratios are set by the resistors
* (4.64 %*um/sqrt(w*l): 0.2 % for the 10 Mohm ones). Estimate: MP2 (weight 1.4 in the PTAT
* current, it sets both ratios), MP3 pair, MP1 (weight UT/V(SR) = 0.4): 1.6 %*sqrt(1.93+0.5+0.15)
* = 2.6 % of 0.30 V = 7.7 mV; NMOS pair sqrt(1.19^2+0.42^2)/n = 1.0 mV of V(SR) = 67 mV: 4.4 mV;
* resistors ~1 mV: sigma(VREF) ~ 9 mV. No more gate area than the first cut.
* The degeneration resistors sit in an n-well tied to VSTORE (sub = VSTORE): their parasitic
* capacitance then rides with VSTORE, and a VSTORE slope does not pull the PMOS sources back.
*
* Speed (review M7): I0 = 20 nA (the first cut ran 10 nA); PB carries no MIM bypass: its
* capacitance to VSTORE is the six mirror gates (~0.12 pF) against ~8 fF of MN2 drains to GND,
* 15:1, and with the degeneration a PB step moves the currents 6.7x less than an undegenerated
* mirror (F6 intent met: pg_burst shift). A start-up kick (below) charges N1 and pulls PB and
* VBP down on a fast edge; the loop then settles with ~4 us. RDY after a 100 ns edge to 1.35 V
* (tb/vref_slope.sp, tb/vref_fast.sp): 17.7 us at tt, ~31 us at ss_cold, ~11 us at ff_hot
* (first cut 34 us at tt), VREF within 0.4 % of final then.
*
* Start-up (review M1): the kick is active only while SNS is high AND RDY is low (KB = NAND).
* SNS is high in the zero-current state (XCS couples it up on a power-up edge, MSL holds it)
* and is pulled low by MSN once the loop conducts. After RDY the kick is blocked by the latch,
* so a VSTORE slope can no longer start it; the kick's PB pull is resistor-limited (RK).
* A multiplier with no current resets the latch (MBZ, below): after a fall of VSTORE to 0 V in
* a microsecond, too fast for the brown-out's own sink, DLY and RDY keep ~0.3 V on their caps
* (they follow VSTORE down only through drain-to-well junctions) and RDY came back with VSTORE,
* so the kick stayed blocked and VREF at 0 V (docs/failures.md, entries 134 and 135).
*
* Resistors: each is set in matched res_xhigh_po units of w=0.35 (drawn as units); in this
* netlist a series string of units is one instance of the summed length (same area, so the same
* mismatch), because every res_xhigh_po instance costs ngspice a nonlinear body evaluation.
* 7.37 kohm/um at w = 0.35: l = 1355 um is 10.0 Mohm.
.subckt nano_ref VSTORE GND VREF VBP RDY

* ---- beta multiplier, I0 = 20 nA at tt 27 C ---------------------------------------------------
* MN1: nfet_01v8 w=1 l=8 (8 um2: sigma(Vth) 1.2 mV), 20 nA: weak/moderate inversion.
XMN1 N1 N1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN2: K = 8 separate copies of MN1 (separate mismatch draws), same L so the ratio holds at
* every corner; narrow (w=1) and drains shared in pairs to keep PB's capacitance to GND small
* (a VSTORE slope draws C*dV/dt from PB). V(SR) = UT*ln(8) + DIBL = 68 mV at 27 C.
XMN2a PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2b PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2c PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2d PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2e PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2f PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2g PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN2h PB N1 SR GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58
* R1: 3.4 Mohm (l = 458): I0 = V(SR)/R1 = 20 nA at tt 27 C.
XR1 SR GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=458
* PMOS mirror: pfet_01v8_lvt w=1 l=8 (VSG ~0.47 V at 20 nA tt, 0.60 V ss 0 C), each with
* 10 Mohm (V_D = 0.2 V) from VSTORE; the pair MP3a/b shares 5 Mohm (40 nA).
* Headroom at ss 0 C: PB = VSTORE - 0.8 V, MN2 in saturation down to VSTORE ~0.95 V.
XRS1 VSTORE S1 VSTORE sky130_fd_pr__res_xhigh_po w=0.35 l=1355
XRS2 VSTORE S2 VSTORE sky130_fd_pr__res_xhigh_po w=0.35 l=1355
XRS3 VSTORE S3 VSTORE sky130_fd_pr__res_xhigh_po w=0.35 l=677.5
XMP1 N1 PB S1 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PB PB S2 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VREF: 2*I0 into RA||RB plus alpha*Vbe ---------------------------------------------------
XMP3a VREF PB S3 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3b VREF PB S3 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MP5 feeds the pnp ~15 nA through its own 14.8 Mohm (its ratio does not matter: Vbe moves
* UT*dI/I); without it the pnp ran on (VREF - Vbe)/RA only, 0.3 to 8 nA over 0..70 C, and the
* curvature was +-9 mV. Small pnp (W0p68): the X node settles in ~0.1 us (the 3.4 um one, fed
* through RA, took ~6 us and set RDY's time).
XRS5 VSTORE S5 VSTORE sky130_fd_pr__res_xhigh_po w=0.35 l=2000
XMP5 X PB S5 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1 GND GND X sky130_fd_pr__pnp_05v5_W0p68L0p68
* RA 14.2 Mohm, RB 14.1 Mohm (alpha = 0.50, RA||RB = 7.1 Mohm), fitted (see header).
XRA X VREF GND sky130_fd_pr__res_xhigh_po w=0.35 l=1930
XRB VREF GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=1908

* ---- VBP: the unit pfet_01v8 w=1 l=8 as a diode on I0/2 ---------------------------------------
* MNB = 0.54 of MN1: 10 nA at 1.2 V (I0 is 18 nA there); MPB sits at VSG ~0.94 V at tt 27 C.
XMNB VBP N1 GND GND sky130_fd_pr__nfet_01v8 w=0.54 l=8 ad=0.16 as=0.16 pd=1.66 ps=1.66
XMPB VBP VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up sense: SNS high while the loop carries no current ------------------------------
* MSP (2 x w0.42 l8 on S1, ~4 nA) against MSN (copy of MN1 at 0.75, 15 nA): once the loop runs
* MSN wins by 4x and holds SNS low against 4 nA of coupling (4 fF at 1 mV/ns).
XMSPa SP1 PB S1 VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPb SNS PB SP1 VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN SNS N1 GND GND sky130_fd_pr__nfet_01v8 w=0.75 l=8 ad=0.22 as=0.22 pd=2.08 ps=2.08
* MSL: off lvt leak (pA) holds SNS high in the zero-current state; L = 4 keeps its ff 70 C leak
* well under MSN. XCS (18 fF) couples SNS up with a power-up edge (its GND side is ~8 fF).
XMSL SNS VSTORE VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS VSTORE SNS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- kick: KB = NAND(SNS, RDYB) low while SNS is high and RDY is low --------------------------
XKP1 KB SNS VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 KB RDYB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN1 KB SNS KX GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 KX RDYB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MKP: PB pulled toward GND through RK (21.8 Mohm: ~25 nA at PB = 0.55 V), so PB slews off
* VSTORE at once but the mirror is overdriven by at most ~2x (a weaker RK: slower settling).
XMKP KR KB PB VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK KR GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=2950
* MKV: VBP pulled down as a follower (stops near |Vtp| ~0.4 V): VBP carries 0.2 pF plus the
* units of pg_det and clamp, which 10 nA alone took ~30 us to swing by 0.9 V.
XMKV GND KB VBP VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MK: charges N1 (0.2 pF of gates) from S1, limited by RS1; w0.42 l2 (w1 l1 overshot N1).
XMK N1 KB S1 VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Off state: KB = VSTORE is above every source of MKP, MKV, MK (PB, VBP, S1): VSG < 0, no leak.

* ---- brown-out: BO low when VSTORE falls below ~0.8 V (0.7 ff_hot .. 0.9 ss_cold) or SNS is high
* MBO: pfet_01v8 w0.42 l4, gate GND, against MBN (~8 nA, a copy of MN1 at 0.42): BO follows
* VSTORE while the standard-Vt device carries 8 nA, i.e. above ~VSG(8 nA) of this device.
* w1 l0.5 (19x stronger) tripped as low as 0.73 V at ss_cold 0 C under mismatch, under the
* 0.75 to 0.78 V where VREF collapses: with RDY still high PG rose again on the way down (third
* and fourth PG edges in 7 of 30 samples of pg_threshold at ss_cold, 0 C).
XMBO BO GND VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN BO NG GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MBZ: SNS high (the loop carries no current) is a brown-out too, at any VSTORE: w0.42 l1 at SNS
* 1.3 V sinks 22 uA against MBO's 0.9 uA at VSTORE 1.4 V (tt). Standard Vt: it matches MBO's
* 3.5 to 3.8 uA at VSTORE 1.9 V only from SNS ~0.8 V (ff_hot 70 C; device sweeps), where with the
* loop running clamp_step's 1.5 mA step (VSTORE 1.40 to 1.91 V in 8 ns) lifts SNS to 0.41 V (tt)
* and 0.39 V (ff_hot) through XCS.
XMBZ BO SNS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NG: N1 held through RH (10 Mohm) on CH (0.1 pF), tau 1 us: in a dip N1 itself sags (MP1 loses
* headroom) and would starve MBN; the held gate keeps the sink while VSTORE is low.
XRH N1 NG GND sky130_fd_pr__res_xhigh_po w=0.35 l=1360
XCH NG GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* BOB = NOT BO: lvt PMOS so it works at VSTORE = 0.5 V; l=4 for its ff 70 C leak (l=0.35: 200 nA).
XBIP BOB BO VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN BOB BO GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- timer and RDY latch -----------------------------------------------------------------------
* MPT: one VBP unit (10 nA) charges CD while the start-up is off; it waits for a valid VBP too.
XMPT DLY VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DLY reset while the start-up is on (SNS), only before RDY (MRL, gate RDYB), and by brown-out.
XMRS DLY SNS RS GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRL RS RDYB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRB DLY BOB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MPF: the hold. Once RDY, DLY is tied to VSTORE (standard Vt: off at VSTORE = 0.5 V, so MRB wins
* in a dip).
XMPF DLY RDYB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CD 90 fF: the timer runs ~16 us at tt, ~10 us at ff 70 C, ~28 us at ss 0 C after the kick; the
* loop's tail (tau ~4 us at every corner) then has VREF within 1 % at RDY.
XCD DLY GND sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
* INV2, current-starved: the NMOS side is limited to a copy of MN1 (MI2S, 8 nA), so it trips at
* DLY ~ VSTORE - VSG(lvt, 8 nA): the swing, hence the time, depends less on the corner than a
* plain inverter's (whose trip fell to 0.36 V at ff 70 C and halved the timer).
* Two lvt PMOS in series: RDYB follows VSTORE from ~0.4 V at power-up; the stack keeps the
* ff 70 C leak at ~1 nA (one w1 l4 leaked 48 nA).
XMI2Pa I2P DLY VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2Pb RDYB DLY I2P VSTORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2N RDYB DLY I2N GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2S I2N N1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MRY: RDYB held to GND by RDY itself (regenerative, review M9): a VSTORE edge couples a few fF
* into RDYB, which MRY sinks with uA, not the 8 nA of MI2S.
XMRY RDYB RDY GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INV3 (RDYB -> RDY), a NOR with BOB: standard PMOS (off below VSTORE ~0.9 V: RDY low at
* power-up), lvt NMOS (on early) at l=4 for its leak. MI3Q opens the pull-up during a brown-out,
* so MRR resets RDY at any VSTORE; without it MRR (W/L 0.21) would fight MI3P (W/L 2), which is on
* from VSTORE ~0.9 V (a hand estimate, not simulated without MI3Q); w1 l0.5 as MI3P.
XMI3Q I3P BOB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3P RDY RDYB I3P VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N RDY RDYB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MRR: brown-out pulls RDY low directly (at VSTORE = 0.5 V the inverters are too weak to do it
* within a 2 us dip); MI3Q has opened INV3's pull-up, so MRR wins at any VSTORE.
XMRR RDY BOB GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RDY held to GND below VSTORE ~0.4 V, where no inverter conducts: 50 fF against ~2 fF.
XCRDY RDY GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- F6 bypasses (cap_mim_m3_1) -----------------------------------------------------------------
* PB and N1 carry none: PB's gates (~0.12 pF, to VSTORE) and N1's (~0.2 pF, to GND) are 15x and
* 200x their capacitance to the other rail, and each MIM would slow the loop (see header).
* VBP to VSTORE: ~5 fF to GND here; 0.2 pF plus the PMOS gates of pg_det and clamp.
XCVBP VSTORE VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* VREF to GND: ~2.5 fF to VSTORE (MP3 drains): 0.1 pF (40x; tau = 0.1 pF * 7.1 Mohm = 0.7 us).
XCREF VREF GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends nano_ref
