* pg_det: power-good detector of melrect.
* PG rises when VSTORE passes 1.10 V and falls at 0.985 V (117 mV hysteresis, ratio-set), and is
* held low until nano_ref's RDY says VREF has settled (F5, second review case 4).
*
* Ports: VSTORE (storage rail, the only supply), GND, VREF (0.588 V from nano_ref), VBP (nano_ref's
* PMOS bias gate: one unit pfet_01v8 w=1 l=8 with source and bulk on VSTORE carries 10 nA at tt),
* RDY (VREF-ready flag from nano_ref, low until VREF has settled), PG (power-good, VSTORE logic).
*
* Blocks:
* 1. Divider VSTORE -> VDIV, 30 equal res_xhigh_po units of 0.516 Mohm (w=0.35 l=70: 7.37 kohm/um
*    body at 2 kohm/sq with the kit's narrow-line term, plus 2 x 112 ohm heads).
*    VSTORE -[3 units RT1]- YT -[11 units RT2]- VDIV -[16 units RB]- GND.
*    Ratios for nano_ref's VREF, 0.5875 V at VSTORE = 1.10 V and 0.5836 V at 0.99 V (tt 27 C; it
*    rises 35 mV per V of VSTORE):
*    PG low: k = 16/30 = 0.5333 = VREF/1.10 V -> rising threshold 0.5875/0.5333 = 1.102 V.
*    PG high: RT1 shorted by MSW, k = 16/27 = 0.5926 -> falling threshold 0.5836/0.5926 = 0.985 V.
*    Hysteresis 117 mV, set by the ratio 30/27 of equal units, not by absolute R.
*    Current at 1.2 V with PG high: 1.2 V / (27 x 0.516 Mohm = 13.9 Mohm) = 86 nA (<= 100 nA).
*    Every unit is a separate instance so that each draws its own mismatch, as drawn.
*    If VREF moves, only the counts move: rise = VREF * 30/16, fall = VREF * 27/16.
* 2. CF on VDIV: 1.35 pF MIM against the divider's 3.85 Mohm Thevenin resistance, tau = 5.2 us,
*    -30 dB at 1 MHz: the 1 MHz burst and ripple (F6, F10) reach the comparator 30x smaller.
*    Lag at the 0.1 V/ms sweep: 0.5 mV at VSTORE; on the 100 us ramp, about 70 mV.
* 3. Comparator: NMOS-input OTA (PMOS mirror load) + PMOS common-source second stage, biased
*    from VBP through one unit pfet and an NMOS mirror. NMOS input because VREF = 0.59 V is too
*    low for a PMOS pair under VSTORE = 1.0 V (pfet_01v8 Vth 0.97 V, table L=4 tt).
*    Currents: bias 10 nA + tail 20 nA + second stage 20 nA = 50 nA. MPL, a leak replica of the
*    second stage's PMOS, keeps O2 low when the bias dies at low VSTORE (ff 70 C).
* 4. Decision forced low until RDY (case 4): MPF pulls O1 to VSTORE (second stage off) and MNF
*    pulls O2 to GND while RDY is low; on RDY the comparator starts from "low" and must decide
*    "high" on its own from VDIV > VREF. The output NAND gates the decision with RDY again (F5).
* 5. Output stage: PGB = NAND(O2, RDY), PG = NOT PGB, on VSTORE. PGB drives the tap switch MSW.
*
* Devices: all MOS carry ad=as=0.29*w, pd=ps=2*w+0.58 (um).

* Resistors: the divider is set in equal res_xhigh_po units of w=0.35 l=70 (drawn as units); in
* this netlist each series string of units is one instance of the summed length (same area, so
* the same mismatch), because every res_xhigh_po instance costs ngspice a nonlinear body
* evaluation (traps: res_xhigh_po is slow) and the RF benches simulate the whole top.
.subckt pg_det VSTORE GND VREF VBP RDY PG

* ---- 1. divider (30 equal units, res_xhigh_po w=0.35 l=70 = 0.516 Mohm) --------------------
XRT1a VSTORE YT GND sky130_fd_pr__res_xhigh_po w=0.35 l=210
XRT2a YT VDIV GND sky130_fd_pr__res_xhigh_po w=0.35 l=770
XRBa VDIV GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=1120
* hysteresis tap switch: shorts RT1 while PG is high. pfet_01v8 L=0.15 is on at VSG = 0.99 V even
* at ss (Vth 0.79 V, 2.8 uA/um at 0.9 V, table L=0.15 ss): Ron ~ 50 kohm << RT1 = 1.55 Mohm
* (hysteresis error < 0.5 mV); off leak 1.6 nA/um at ff 70 C (14 pA/um tt) beside 70 nA in RT1:
* rising threshold -2.5 mV at ff 70 C.
XMSW VSTORE PGB YT VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- 2. VDIV filter ---------------------------------------------------------------------------
* 26 x 26 um = 676 um^2 x 2 fF/um^2 = 1.35 pF; tau = 3.85 Mohm x 1.35 pF = 5.2 us (1 MHz: -30 dB).
XCF VDIV GND sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ---- 3. bias --------------------------------------------------------------------------------------
* one unit pfet on VBP: 10 nA (VBP contract). NMOS diode nfet_01v8 w=0.5 l=4: 20 nA/um at
* VGS 0.51 V, gm/ID 23 (table nfet_01v8 L=4 tt): weak inversion, L=4 for the copies' output
* resistance. Small gates (2 um^2 each) because NB charges from 10 nA at start-up: five gates
* of w=1 l=8 plus a 0.1 pF bypass took 25 us to bias the comparator on the 100 us ramp.
XMPB NB   VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB NB   NB  GND    GND    sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MPL: leak replica of MP3a+MP3b (same type, L, total W; gate = source, always off) into NB.
* Below ~0.7 V at ff 70 C VBP dies (MPB needs VSG 0.85 V there), the sinks MN3 stop, and MP3's
* lvt leak at VSG = 0 (0.18 nA/um, table pfet_01v8_lvt L=4 ff) pulled O2 up with RDY still
* high: PG rose again at VSTORE = 0.61 V (edges = 3). MPL's leak, mirrored 2:1 by MN3a/b, sinks
* twice MP3's leak at any corner and temperature, bias or not. Cost: 6 pA at tt, 0.7 nA at ff 70 C.
XMPL NB VSTORE VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* F6: NB's capacitance to VSTORE is MPB's drain overlap (< 0.5 fF); the five mirror gates
* (5 x 2 um^2, ~40 fF, all to GND) hold it to GND at > 50x, so no bypass capacitor is needed.

* ---- comparator first stage -------------------------------------------------------------------
* tail: 2 unit copies of MNB = 20 nA (separate instances).
XMT1 TAIL NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2 TAIL NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* input pair nfet_01v8_lvt w=4 l=4: 10 nA each = 2.5 nA/um -> VGS 0.32 V, gm/ID 27 (table
* nfet_01v8_lvt L=4 tt): TAIL sits near 0.2 V, 0.1 V of headroom for the tail at ss (VGS 0.37 V).
* 16 um^2 each for a small offset (the threshold's sigma budget is 12 mV at VSTORE, 6 mV at VDIV).
XMN1 DA   VREF TAIL GND sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 O1   VDIV TAIL GND sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load pfet_01v8_lvt w=2 l=4: 10 nA = 5 nA/um -> VSG 0.35 V tt, 0.50 V ss (table
* pfet_01v8_lvt L=4): O1 stays >= 0.5 V at VSTORE = 0.99 V, above TAIL + 0.1 V. A regular
* pfet_01v8 (VSG 0.95 V) would leave no headroom.
XMP1 DA   DA   VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 O1   DA   VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- comparator second stage: 2 copies of the load against 2 copies of the sink (20 nA) --------
* at balance O1 = DA and the copies carry 2 x 10 nA = the sink: no systematic offset.
XMP3a O2  O1   VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3b O2  O1   VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3a O2  NB   GND    GND    sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3b O2  NB   GND    GND    sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- 4. decision forced low until RDY ----------------------------------------------------------
* MPF: O1 to VSTORE while RDY is low (turns MP3 off, so MNF fights nothing). pfet_01v8 L=0.5:
* 50 nA/um at VSG 0.9 V at ss (table L=0.5 ss) beats the 20 nA tail; leak 4 fA/um at ff 70 C.
XMPF O1  RDY  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNF: O2 to GND while RDY is low.
XMNF O2  RDYB GND    GND    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RDYB = NOT RDY
XMPI RDYB RDY VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI RDYB RDY GND    GND    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- 5. output stage: PGB = NAND(O2, RDY); PG = NOT PGB ------------------------------------------
* pfet_01v8 L=0.15 pull-ups: 9 uA/um at VSG 0.9 V tt, 2.8 uA/um ss (tables L=0.15): working logic
* from VSTORE = 0.9 V; leak 14 pA/um at tt, 1.6 nA/um at ff 70 C.
XMPA PGB O2  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR PGB RDY VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA PGB O2  NX     GND    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNR NX  RDY GND    GND    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO PG  PGB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNO lvt, w=1 (was nfet_01v8 w=0.42): with VSTORE near 0.3 V, PGB sits at VSTORE and the plain
* nfet (Vgs 0.3 V) hardly beat MPO's leakage at ff 70 C: PG read 0.39 VSTORE on pg_ramp at
* ff_hot (review M5). The lvt device holds PG at a few mV there; off, it leaks only when PG is high.
XMNO PG  PGB GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pg_det
