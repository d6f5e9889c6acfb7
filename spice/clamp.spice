* clamp: shunt clamp of VSTORE, knee set by VREF (architecture 2, review F3, F9, second review case 1)
*
* Shunt path: two diode-connected nfet_01v8_lvt (MS1, MS2) over a wide nfet foot (MF).
* Knee: the VSTORE at which the clamp draws 10 uA. The foot is off below the knee, so the
* knee is the trip point of the comparator, VSTORE ~ VREF * 26/10 = 1.53 V at VREF = 0.59 V plus
* the comparator's offset (a res_xhigh_po tap of 10/26), not a sum of thresholds.
* Foot gate FG = NAND(OUTB5, RDY): on while RDY is low (the reference is not settled yet),
* otherwise on when the tap is above VREF (OUT high -> OUTB low -> ... -> OUTB5 low).
* Fast path (second review, case 1): CK injects VSTORE's slope into a sense diode biased at
* 5 nA; MK, a 1:1 copy of it, pulls OUTB down and the foot turns on within ~6 ns once VSTORE
* rises faster than 0.4 to 0.8 mV/ns; a stretcher (one VBP unit into CH) holds it on for ~7 us,
* long enough for the comparator to take over. The comparator tail and the sense bias share
* one unit's 10 nA; MK adds ~5 nA at rest.
* Hysteresis (second pass): while the foot is on (OUTB5 low) the tap ratio is raised, so the
* comparator lets go only near 1.45 V: the stack carries 1.5 mA at 1.59 V (tt), 1.50 V (ff_hot),
* 1.71 V (ss_cold), all above it, so a +5 dBm step is held by the comparator instead of cycling
* at the stretcher's rate (first cut: re-kicks every few us, peaks up to 2.86 V).
* All devices 1.8 V; every MOS has ad, as, pd, ps (ad = as = 0.29 w, pd = ps = 2 w + 0.58).

* Resistors: each ratio is set in matched res_xhigh_po units of w=0.35 (drawn as units); in this
* netlist a series string of units is one instance of the summed length (same area, so the same
* mismatch), because every res_xhigh_po instance costs ngspice a nonlinear body evaluation
* (traps: res_xhigh_po is slow) and the RF benches simulate the whole top for 10^5 steps.
.subckt clamp VSTORE GND VREF VBP RDY

* ---- shunt path ------------------------------------------------------------------------
* Stack: 1.5 mA at 1.8 V at ss 0 C needs about 0.83 V per device: nfet_01v8_lvt L=0.15 ss
* gives 29 uA/um at VGS = 0.86 V (gm/ID 10) -> W = 50 um (10 fingers of 5 um). With the foot on
* and the reference not ready, the same stack draws ~15 uA at 0.9 V at ff 70 C (0.3 uA/um at
* VGS 0.42 V, table nfet_01v8_lvt L=0.15 ff), well under the -5 dBm harvest.
XMS1 VSTORE VSTORE X1 GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2 X1 X1 X2 GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Foot: regular Vth for low leakage when off: ~1 nA at ff 70 C for W = 50 um (nfet_01v8 L=0.15
* ff, 1e-5 uA/um at VGS = 0); on with VGS = VSTORE it drops < 0.1 V at 1.5 mA.
XMF X2 FG GND GND sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- tap: 26 equal res_xhigh_po segments (w=0.35, l=834 -> 6.2 Mohm each, 160 Mohm total,
* 7.5 nA at 1.2 V; 105 Mohm put the control at 33 nA at ff_hot, where the VBP unit carries
* 13.7 nA and the resistors are 22 % low); TAP after 10 segments from GND: ratio 10/26 = 0.385.
* With nano_ref's VREF
* (0.59 V) and the comparator-INV1 offset the knee sits at 1.60 V at tt (13/35 gave 1.655 V).
* Equal segments: the ratio holds over corners and temperature.
XRT1 VSTORE TAP GND sky130_fd_pr__res_xhigh_po w=0.35 l=13344
XRB1 TAP T2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=8340
* Hysteresis: 1.8 more units (l = 1501) under the tap, shorted by MH while the foot is off
* (OUTB5 high), in series while it is on: ratio 11.8/27.8 = 0.424, so the trip point of the tap
* (0.615 V at tt, VREF plus offset) is crossed at 1.45 V instead of 1.60 V. Ratio-set, like
* the knee. MH sees < 0.1 V; its on-resistance is nothing against 11 Mohm.
XRB2 T2 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=1501
XMH T2 OUTB5 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT: compensates the divider. The model lumps half of each resistor's poly-to-substrate
* capacitance at its ends (0.106 fF/um2: ~0.35 pF on TAP), which gave TAP a ~14 us lag: after
* a kick the comparator saw the new VSTORE only after the stretch had ended (first cut).
* CT / C(TAP) = 0.24 / 0.38 pF ~ Rbot / Rtop = 10/16, so TAP follows VSTORE at once.
XCT VSTORE TAP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* CHY: the hysteresis step at once (XRB2 alone would take ~20 us through the RC of TAP): C4
* rises to VSTORE with the foot; 25 fF / ~0.62 pF on TAP lifts it by ~4 % of VSTORE (63 mV at
* 1.6 V), the same step as the resistive ratio change, which then holds it.
XCHY C4 TAP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* ---- comparator: 5-transistor OTA, pfet input pair (inputs near 0.4 to 0.6 V) ------------
* Tail: two VBP unit devices in series, 5 nA at tt (the other 5 nA of one unit's budget bias
* the fast path's sense diode, below).
XMT1 CT1 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 CS  VBP CT1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pair: 2.5 nA each in W = 1 um -> 2.5 nA/um: gm/ID 19.5, gds/ID 0.14 /V (pfet_01v8_lvt L=4 tt,
* VSG 0.31 V); bulk on VSTORE lifts the source node CS above the load's VGS at ff (VSG 0.13 V).
XMP1 N1  TAP  CS VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 OUT VREF CS VSTORE sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirror load: 5 nA (all of the tail, below the knee) in 2/1: gm/ID 27, VGS 0.39 V, gds/ID
* 0.25 /V (nfet_01v8 L=1 tt, 2.5 nA/um); gain about 19.5 / (0.14 + 0.25) = 50.
XMN1 N1  N1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT N1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output: OUT -> INV1 -> OUTB -> INV2 -> C2 -> INV3 (stretched) -> OUTB3 -> NAND -> FG ---
* INV1: nfet on OUT against a weak pull-up, so that the fast path's sink (MK) can pull OUTB
* down, and OUT sees only a 4 fF gate. Pull-up: pfet 2/1 with its gate on VBP, ~0.2 uA
* (pfet_01v8 L=1 tt: 0.11 uA/um at VSG 0.94 V; a weak pull-up, not a bias current). The first
* cut's 0.42/20 with its gate on GND sat in triode with ~35 fF of channel on OUTB and delayed
* every kick. No current at rest (OUT ~ 0 V, OUTB at VSTORE); ~0.2 uA only while OUTB is low.
XMI1 OUTB VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 OUTB OUT GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV2: small, so OUTB stays a few-fF node. Every pfet at VSG = 0 at rest has L = 0.5
* (pfet_01v8 ff 70 C leaks 1.6e-3 uA/um at L=0.15, 4e-9 uA/um at L=0.5).
XMI3 C2 OUTB VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI4 C2 OUTB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INV3 with a pulse stretcher: it pulls OUTB3 down in < 1 ns (nfet 2/0.15 into CH 0.1 pF) but
* lets it up only through one VBP unit (MI5, 10 nA): ~0.1 pF x 0.7 V / 10 nA = 7 us at tt. A
* kick thus holds the foot fully on until the comparator (~1 us once TAP is past its trip
* point) takes over. (First cut: RH 2.5 Mohm x CH = 0.25 us, too short for the comparator, and
* one more res_xhigh_po instance.) MI5 carries its 10 nA only while OUTB3 is held low.
* INV4 and INV5 square up the slow rise of OUTB3, so the foot switches cleanly (the first cut
* stretched FG itself, the second fed OUTB3 to the NAND: both left the foot half on, VSTORE crept
* up too slowly for the fast path and too fast for the comparator).
XMI5 OUTB3 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6 OUTB3 C2 GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH OUTB3 GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* MFB: hysteresis on OUTB3 (Schmitt action): once INV4 flips, MFB snaps OUTB3 to VSTORE, so
* the end of the stretch cannot chatter on VSTORE's ripple; INV3's nfet (2/0.15) overrides it.
XMFB OUTB3 C4 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MI7 1.5/0.5: C4 also drives CHY (25 fF); at 0.42/0.5 it rose ~1 ns late.
XMI7 C4 OUTB3 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=4.0 ps=4.0
XMI8 C4 OUTB3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI9 OUTB5 C4 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI10 OUTB5 C4 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND drives the foot's gate (~0.1 pF): its pfets (L = 0.5, off at rest) charge it in ~1 ns.
* At L=0.15 they drew 21 nA at 1.2 V at ff_hot (first cut).
XMA1 FG OUTB5 VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA2 FG RDY  VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 FG OUTB5 NA GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 NA RDY  GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- fast path (second review, case 1) ----------------------------------------------------
* Sense diode MSD, biased at 5 nA by two VBP units in series; CK couples VSTORE's slope into it.
* MK, a 1:1 copy (2/1), sinks 5 nA from OUTB at rest against INV1's ~0.2 uA pull-up. On a fast
* rise SN follows VSTORE (CK 0.25 pF against ~40 fF) and MK's current grows e-fold per ~36 mV,
* so MK outruns the pull-up after ~0.2 V and turns the foot on. Slow rises are absorbed by MSD:
* MK wins only above ~0.2 uA / CK = ~0.8 mV/ns (simulated at tt: no kick at 0.4 mV/ns, a kick at
* 0.8; charging at -5 dBm into 500 pF: ~0.2 mV/ns). A 1/4 copy (first cut) needed SN ~0.1 V
* higher and caught the +5 dBm step only at ~1.94 V. A separate diode, not the comparator's load: injected into the load
* (N1), the slope was mirrored onto OUT and held the comparator off while VSTORE crept up.
XMSB1 SB1 VBP VSTORE VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SN  VBP SB1 VSTORE sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD SN SN GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK VSTORE SN sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XMK OUTB SN GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clamp
