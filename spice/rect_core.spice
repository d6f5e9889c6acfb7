* rect_core: differential-drive CMOS bridge rectifier with a bulk-biasing control circuit (BBCC),
* gate coupling capacitors and a crest-fed gate bias. The drawn core of melrect.
*
* Ports: RFP RFN  RF inputs (from the board's L-match)     VSTORE  rectified output
*        GND      substrate and bridge ground              NB      isolated p-well of the nfets
*        PB       n-well of the pfets (deep n-well is VSTORE, in the top)
*
* Plan of record: melrect architecture, sections 1 and 2; design review F1, F2, M2, M8.
* Each gate of the bridge and of the BBCC is driven from the opposite leg through a cap_mim and
* set in DC through 1 Mohm to its bias:
*   n gates to VBN, the VGS of a diode-connected copy of the bridge nfet (XMBN);
*   p gates to VBP, VSTORE less the VSG of a diode-connected copy of the bridge pfet (XMBP).
* Gate stress (M2): a capacitively driven gate swings as far past its rail (off side) as it
* swings into conduction (on side), and the pfet's own gate capacitance makes it worse: it is
* about 0.1 pF off and 0.3 pF on, so with the first cut's 0.8 pF the p gate went 0.8 V above
* VSTORE at the chain's -5 dBm (2.26 V gate-drain) against 0.6 V of drive. This cut:
*   - p coupling 0.3 pF with 0.1 pF from the gate to VSTORE (XSP): off-side k about 0.5
*     instead of 0.9, so the p gate stays within about 0.3 V of VSTORE when off;
*   - the drive that this gives away is taken back by the bias: VBP sits 0.10 to 0.30 V under
*     VSTORE (replica, so the crossing current tracks the corner), VBN at 0.28 to 0.36 V;
*   - n coupling 0.2 pF (was 0.8): the n gate dips about 0.18 V under GND instead of 0.32 V.
* Weaker p coupling also cut the reverse conduction at light load: the chain proxy (-5 dBm into
* 35 kohm) rose from 1.444 to 1.516 V at tt; gate stress there 2.26 -> 1.86 V (scratch runs).
* Not met: +5 dBm. The bridge pfet's drop at the crest stays 0.34 to 0.40 V (1 to 2 mA peaks in
* 100 um), so the nfet's gate-drain (crest of the leg less the n gate's dip) is 1.99 V at
* VSTORE 1.48 V and 2.09 V at 1.58 V (ss 0 C): see the hand-back report.
*
* Bias (M8): no 44 Mohm feed. The bias current comes from PB, the well that the BBCC holds at the
* legs' crest: XMDT (pfet, source PB, gate VSTORE) conducts by the crest's overshoot above VSTORE,
* tens of nA at -5 dBm, some uA at +5 dBm, so both offsets grow with the RF level, where the
* crossing current no longer matters and the drive does. One branch: XMDT -> XMBN sets VBN; XMMX
* mirrors it 1:1 into XMBP, which sets VBP. About 200 um2 of devices against 10,000 um2 of poly.
*
* Sizes from the device sweeps (scratch/devsweep.py, the kit's models, |VDS| 0.3 and 0.75 V;
* python/melrect/gmid.py gives the same tables): nfet_01v8_lvt L=0.15 tt 1.5 nA/um at VGS 0.3 V,
* 3.2 uA/um at 0.6 V; pfet_01v8_lvt L=0.35 tt 0.57 nA/um at VSG = 0 (58 nA/um ff 70 C), 63 nA/um
* at 0.2 V, 6.8 uA/um at 0.6 V: the lvt pfet leaks, so its crossing offset stays small and is set
* by a replica, not by a fixed voltage.

.subckt rect_core RFP RFN VSTORE GND NB PB

* CA: DC block per leg, 30 x 30 um cap_mim (1.8 pF, 97 ohm at 915 MHz, folded into the match).
* Top plate (metal4, first pin) on the leg, bottom plate (metal3) on the RF pin: the bottom
* plate's 25 fF or so to the substrate then sits at the board side, in the match's shunt
* capacitance, instead of on the leg (the first drawn core had it on A and C).
XCA0 A RFP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA1 C RFN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bridge nfets: W = 100 um (10 fingers of 10 um), L = 0.15 um. At -5 dBm into 2 kohm the peak
* leg current is about 1 mA at VGS 0.6 to 0.7 V: 100 um keeps the drop near 0.1 V. 10 um
* fingers (not 5 um): half the devices in the extracted netlist, which sets the chain's run time;
* a 10 um lvt poly finger contacted at one end is about 1 kohm, 0.1 kohm for the gate, 15 ps
* with its 0.15 pF against the 1.09 ns period.
XMN0 A GN0 GND NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 C GN1 GND NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Bridge pfets: W = 100 um, L = 0.35 um (the specification's length). 200 and 300 um were tried:
* less drop at +5 dBm (0.24 and 0.16 V against 0.42 V) but their crossing leakage and gate load
* took the chain proxy to 1.11 and 0.71 V (scratch, tt).
XMP0 A GP0 VSTORE PB sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1 C GP1 VSTORE PB sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BBCC: four small switches (the bulk-biasing bridge rectifier paper, section II) on the bridge's
* gate nodes: they only charge the well capacitance (a few pF) by the leg's excursion each crest.
* MB1 C->NB while C is lowest (gate GN1 high with A's crest), MB2 A->NB while A is lowest.
XMB1 C GN1 NB NB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 A GN0 NB NB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MB3 A->PB while A is highest (gate GP0 low with C's trough), MB4 C->PB while C is highest.
* W = 2 um: the p gates now swing less, and PB also feeds XMDT (bulk_fwd_v 0.16 V at +5 dBm, tt).
XMB3 A GP0 PB PB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 C GP1 PB PB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate coupling, n: 10 x 10 um cap_mim (0.2 pF) against about 0.1 pF (off) to 0.2 pF (on) of
* gate: k 0.5 to 0.65. 14 and 11 um left the n gate 0.25 V under GND at -5 dBm (1.90 V gate-drain
* at VSTORE 1.53 V); 10 um gives 0.18 V and 1.86 V, and still 46 % PCE at -5 dBm into 2 kohm.
XCN0 C GN0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN1 A GN1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Gate coupling, p: 12 x 12 um cap_mim (0.3 pF). 11 um (0.25 pF) cost 45 mV of crest drop at
* +5 dBm (abs(v(A)-v(C)) 1.963 V in the clamp bench at tt, against 1.916 V for the first cut).
XCP0 C GP0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCP1 A GP1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* XSP: 7 x 7 um cap_mim (0.1 pF) from each p gate to VSTORE: a linear load that evens out the
* pfet's 0.1 pF (off) and 0.3 pF (on), so the off-side excursion shrinks more than the drive
* (scratch, tt, -5 dBm into 35 kohm, ideal 0.2 V offset: p gate peak VSTORE + 0.27 V with
* 8 x 8 um, + 0.43 V without).
XSP0 GP0 VSTORE sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XSP1 GP1 VSTORE sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Gate bias: 1 Mohm res_xhigh_po (w 0.35 um, straight 150 um units): 0.4 us with the gate's
* 0.4 pF, 400 RF periods, so the gate's DC follows VSTORE's rise but not the RF swing.
XRN0 GN0 VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRN1 GN1 VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRP0 GP0 VBP GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRP1 GP1 VBP GND sky130_fd_pr__res_xhigh_po w=0.35 l=150

* ---- bias from the crest (M8) --------------------------------------------------------------
* XMDT: the crest detector, pfet_01v8_lvt W = 1 um L = 0.35 um from PB (the crest level) gated by
* VSTORE: at -5 dBm PB stands 0.15 to 0.2 V over VSTORE (about 40 nA/um, table pfet_01v8_lvt tt
* 0.2 V), at +5 dBm 0.3 to 0.45 V (about 2 uA/um). Its drain current is the whole bias branch.
XMDT VBN VSTORE PB PB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMBN: n replica, the bridge's own device (10 um x 0.15 um fingers), 20 um: 40 nA is 2 nA/um,
* VBN 0.29 V at tt (0.36 V ss 0 C, 0.28 V ff 70 C); the bridge nfet at the crossing then carries
* 5x the replica, about 0.2 uA.
XMBN VBN VBN GND NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMMX: 1:1 mirror of XMBN into the p replica.
XMMX VBP VBN GND NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMBP: p replica, the bridge's pfet finger, 10 um: 40 nA is 4 nA/um, VSG 0.17 V at tt, 0.30 V ss,
* 0.10 V ff (the leaky corner gets the smallest offset); 0.25 V at +5 dBm, tt.
XMBP VBP VBP VSTORE PB sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends rect_core
