* nano_ref: nanoamp reference of melrect: VREF (0.59 V, flat from 0 to 70 C), VBP and RDY.
*
* Ports: VSTORE GND VREF VBP RDY.
*   VREF  fractional bandgap voltage: a share alpha = RB/(RA+RB) of a pnp Vbe (CTAT) plus
*         the multiplier's PTAT current in RA||RB (all res_xhigh_po, so only ratios count):
*         VREF = alpha*Vbe + 4*I0*(RA||RB),  I0 = V(SR)/R1, V(SR) ~ (kT/q)*ln(8) (PTAT).
*         alpha and RA||RB were fitted on the 9 corner-temperature points of tb/vref.sp
*         (Vbe and the PTAT current taken from the runs): 0.586..0.595 V.
*   VBP   PMOS gate bias of the comparators of pg_det and clamp. The UNIT DEVICE, copy it exactly:
*           XMU d VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
*         carries 10 nA at tt 27 C (9.8 nA; 7.5 nA at ss_cold, 13.7 nA at ff_hot, drain at
*         0.6 V, VSTORE 1.2 V). Its VSG is 0.94/1.01/0.85 V (tt27/ss0/ff70): below VSTORE of
*         about VSG + 0.1 V it cannot carry 10 nA, whatever VBP does. Bypass stays here.
*   RDY   VREF ready for pg_det (F5): low until (a) the start-up branch has let go, (b) a
*         loop-state detector finds the multiplier's current within about +-28 % of I0 (from
*         above and from below), and (c) a timer (one VBP unit, 10 nA, into CD 0.29 pF, ~15 us,
*         for VREF to settle inside that window) has run with (a) and (b) true all along; then near VSTORE,
*         and latched (stays high). A timer alone was not enough: on a fast VSTORE edge (+5 dBm
*         cold start) the start-up overdrives the loop and VREF sits near VSTORE for ~10 us while
*         the timer ran at an overdriven VBP (failure of the first cut, found in the RF clamp bench).
*
* Core: a weak-inversion beta multiplier. MN1 (diode) and MN2 (8x wide, source on R1, bulk on
* GND) set I0*R1 = UT*ln(8) = 54 mV at 27 C; with the bulk on GND the slope factor n drops out
* (67 mV in simulation: see R1).
* Its PMOS mirror is pfet_01v8_lvt w=1 l=8: 10 nA needs VSG 0.44/0.58/0.27 V (tt27/ss0/ff70,
* measured; table pfet_01v8_lvt L=4 tt: 10 nA/um at VGS 0.385 V, gm/ID 17.5), so the
* multiplier starts at VSTORE ~0.5 V (tt) / ~0.65 V (ss 0 C) on a slow ramp. A pfet_01v8 mirror needs VSG 1.01 V at ss 0 C
* and would starve near the PG threshold. Leak of this lvt at VGS = 0, ff 70 C, L = 8:
* 0.07 nA/um (measured), negligible at 10 nA.
* F6: PMOS gates (PB, VBP) bypassed to VSTORE, NMOS gates (N1), VREF and X to GND, each
* with cap_mim_m3_1 >= 20x the node's capacitance to the other rail (estimates beside them).
*
* Resistors: each ratio is set in matched res_xhigh_po units of w=0.35 (drawn as units); in this
* netlist a series string of units is one instance of the summed length (same area, so the same
* mismatch), because every res_xhigh_po instance costs ngspice a nonlinear body evaluation
* (traps: res_xhigh_po is slow) and the RF benches simulate the whole top for 10^5 steps.
.subckt nano_ref VSTORE GND VREF VBP RDY

* ---- beta multiplier (I0 = 10 nA at tt 27 C) ------------------------------------------------
* MN1: nfet_01v8 w=2 l=4, 5 nA/um: gm/ID 23.3 (table nfet_01v8 L=4 tt, peak 26.5): weak
* inversion; 8 um2 a device keeps N1's capacitance (and so the settling, ~2 us) small.
XMN1 N1 N1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN2: K = 8 separate copies of MN1 (separate instances: separate mismatch draws).
XMN2a PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2b PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2e PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2f PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2g PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2h PB N1 SR GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R1: 7 units of xhigh_po w=0.35 l=130 (0.96 Mohm each; 7.38 kohm/um): 6.7 Mohm, so that
* I0 = V(SR)/R1 = 10 nA at tt 27 C. V(SR) is 67 mV, not UT*ln(8) = 54 mV: DIBL of MN2 (VDS
* 0.3 V above MN1's) adds a near-PTAT 13 mV; the VREF weights below are fitted with it.
XR11 SR GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=910
* PMOS mirror, unit pfet_01v8_lvt w=1 l=8 at 10 nA (see header).
XMP1 N1 PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PB PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VREF: alpha*Vbe + PTAT current in RA||RB -----------------------------------------------
* 4 units (40 nA PTAT) into VREF, 1 unit (10 nA) into the pnp.
XMP3a VREF PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3b VREF PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3c VREF PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3d VREF PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 X PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pnp (collector = substrate): Vbe 0.559 V at 10 nA, 27 C, slope -2.33 mV/K (measured).
XQ1 GND GND X sky130_fd_pr__pnp_05v5_W3p40L3p40
* alpha = RB/(RA+RB) and RA||RB from zero slope: 40 nA*(RA||RB) = alpha*T*2.33 mV/K.
* RA = 15 units, RB = 16 units (alpha = 0.516, RA||RB = 7.4 Mohm), the same unit as R1.
XRA1 X VREF GND sky130_fd_pr__res_xhigh_po w=0.35 l=1950

XRB1 VREF GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=2080

* ---- VBP: the unit pfet_01v8 w=1 l=8 as a diode on a copy of I0 ----------------------------
* MNB = MN1: sinks 10 nA; MPB then sits at VSG 0.943/1.010/0.845 V (tt27/ss0/ff70, measured).
XMNB VBP N1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB VBP VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up: pulls PB down while the multiplier is off; off once it runs ----------------
* ST2 compares a copy of the MN2 branch (MSP, ~I2/4) with a copy of MN1 (MSN, 3/4 of I1).
* Below the working point MN2 carries 8x MN1 (no drop on R1): MSP wins, ST2 high, MS1 on.
* At the working point I1 = I2 = I0: MSN wins and holds ST2 low; release at I2/I1 = 3,
* i.e. V(SR) = UT*ln(8/3), about half of I0. Static cost: MSP's I0/4 = 2.5 nA.
* MSP: a stack of four units (no lvt model beyond L = 8 um here at w = 1): ~I0/4.
XMSPa SP1 PB VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPb SP2 PB SP1 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPc SP3 PB SP2 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPd ST2 PB SP3 VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN ST2 N1 GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* In the zero-current state both are at leakage: MSL (off lvt, ~pA, 2 nA/um at ff 70 C)
* keeps ST2 high there; CST couples ST2 up with VSTORE at power-up.
XMSL ST2 VSTORE VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCST VSTORE ST2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* MS1: start-up injection, PB pulled to GND while ST2 is high.
XMS1 PB ST2 GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- loop-state detector: is the multiplier's current near I0 (about +-28 %)? -------------
* A copy of the MN2 branch (MD2 = 8 MN1 as one device, on RD = a copy of R1, drain at a PMOS
* diode like MN2's at PB, so the same VDS and DIBL) against copies of MN1 at the same gate N1:
* I(MD2)/I(MN1 copy) = 8*exp(-I*R1/UT') is 1 at I0 only, < 1 above I0 and > 1 below.
* The balance width, found by simulation, is 2.05 um at tt27, ss0 and ff70 alike (MN1's 2 um
* plus the drain-voltage difference). WA: PMOS copy of I(MD2) against MDH (w 1.1, 0.54x):
* high unless the current is above I0 by more than ~28 %. WB: against MDL (w 3.8, 1.85x):
* high while the current is below I0 by more than ~28 %. The window was +-4 % (w 1.85 and
* 2.25) in the second pass; under mismatch (tt, 30 samples at 0 and 70 C) RDY then never rose in
* half the samples, since the copies' own mismatch is about 5 % of current: it is set wide, and
* the timer (CD) long enough for VREF to settle inside it. In the zero state both float: the
* start-up's ST2 holds the timer then. Cost: about 3 x I0, 30 nA (the largest single item of
* the budget; the reference draws 110 nA of its 120 at tt 27 C, vref bench).
XMD2 DA N1 DS GND sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD DS GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=910
XMPDA DA DA VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH WA DA VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDH WA N1 GND GND sky130_fd_pr__nfet_01v8 w=1.1 l=4 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMPL WB DA VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDL WB N1 GND GND sky130_fd_pr__nfet_01v8 w=3.8 l=4 ad=1.10 as=1.10 pd=8.18 ps=8.18
* INVA (WA -> WAB, high while the current is too high), sized as INV2.
XMIAP WAB WA VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIAN WAB WA GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- RDY: a timer that runs only while the start-up is off and the loop is in its window ----
* DLY is reset through MRL while ST2 (start-up on), WAB (current too high) or WB (current too
* low) is high; otherwise a VBP unit device (pfet_01v8 w=1 l=8, 10 nA) charges CD to INV2's
* trip point (~15 us with CD below, so that VREF, behind 0.2 pF * RA||RB, has caught up with
* the loop too). Being the unit device, it also waits for VBP to be valid: it reaches its
* 10 nA only from VSTORE ~1.0 V (tt) / ~1.1 V (ss 0 C), so RDY also means "VBP valid".
* MRL (gate RDYB) latches RDY: once RDYB is low no reset reaches DLY.
XMPD DLY VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRL DLY RDYB RS GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD RS ST2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA RS WAB GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB RS WB GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CD 0.29 pF: with one VBP unit, about 15 us once the loop is in its window; VREF then within
* 0.7 % (+5 dBm edge) and 2.8 % (1.0 V edge) of final at RDY (vref_fast, tt).
XCD DLY GND sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* INV2 (DLY -> RDYB): lvt PMOS so RDYB follows VSTORE from about 0.4 V and holds RDY low.
XMI2P RDYB DLY VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N RDYB DLY GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV3 (RDYB -> RDY): lvt NMOS on early, standard PMOS (Vth ~0.97 V) off early: RDY low at power-up.
XMI3P RDY RDYB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N RDY RDYB GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RDY held to GND below VSTORE ~0.4 V, where no inverter conducts: without it RDY sits at
* VSTORE/2 there by capacitive division (0.23 V seen at ss_cold): 50 fF against ~2 fF.
XCRDY RDY GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- F6 bypasses (cap_mim_m3_1) ------------------------------------------------------------
* PB to VSTORE: PB's capacitance to GND is MN2's drains and overlaps, ~13 fF: 0.4 pF.
XCPB VSTORE PB sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* VBP to VSTORE: ~5 fF to GND here (MNB drain); 0.5 pF leaves room for the wiring to pg_det, clamp.
XCVBP VSTORE VBP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* N1 to GND: ~1 fF to VSTORE (MP1 drain): 0.1 pF (the NMOS gates add ~0.5 pF to GND).
XCN1 N1 GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* VREF to GND: ~2 fF to VSTORE (MP3 drains): 0.2 pF (tau = 0.2 pF * RA||RB, ~2 us).
XCREF VREF GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* X to GND: ~0.5 fF to VSTORE (MP5 drain): 0.1 pF.
XCX X GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends nano_ref
