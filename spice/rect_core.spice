* rect_core: differential-drive CMOS bridge rectifier with a bulk-biasing control circuit (BBCC),
* gate coupling capacitors and rail-referred gate bias. The drawn core of melrect.
*
* Ports: RFP RFN  RF inputs (from the board's L-match)     VSTORE  rectified output
*        GND      substrate and bridge ground              NB      isolated p-well of the nfets
*        PB       n-well of the pfets (deep n-well is VSTORE, in the top)
*
* Plan of record: melrect architecture, sections 1 and 2; design review F1, F2.
* Each gate of the bridge and of the BBCC is driven from the opposite leg's swing through a
* cap_mim coupling capacitor; its DC level is set through 1 Mohm toward its own rail:
*   n gates toward VBN = min(VSTORE, ~0.25 V): a 44 Mohm feed into a diode-connected
*     nfet_01v8_lvt, so at each zero crossing the bridge nfets sit as a 5:6 mirror of that diode
*     (about 20 nA at tt) and conduct only near the crest (F2); below 0.5 V VSTORE the bias is
*     close to VSTORE/2, like a plain cross-coupled gate, which keeps the -5 dBm drive;
*   p gates toward VSTORE itself (Vsg = 0 at the crossing: the pfet_01v8_lvt's threshold is only
*     0.28 V at tt, table pfet_01v8_lvt L=0.35 tt, so any offset there costs reverse current).
* The BBCC switches share the bridge's gate nodes, so each connects its well to a leg only near
* that leg's extreme; between crests the well capacitance holds NB at the lowest and PB at the
* highest level (F1).
*
* Sizes were set from the gm/ID tables (python/melrect/gmid.py; nfet_01v8_lvt L=0.15 tt:
* 1.5 uA/um at VGS = 0.6 V, 9.4 uA/um at 0.7 V, |VDS| = 0.6 V; pfet_01v8_lvt L=0.35 tt: 6.7 uA/um at
* 0.6 V) and a sweep of the whole RF path at tt (docs/failures.md, "rect_core first cut").

.subckt rect_core RFP RFN VSTORE GND NB PB

* CA: DC block per leg, 30 x 30 um cap_mim (1.8 pF, 97 ohm at 915 MHz, folded into the match).
XCA0 RFP A sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA1 RFN C sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bridge nfets: W = 100 um (20 fingers of 5 um), L = 0.15 um. At -5 dBm into 2 kohm the peak
* leg current is about 1 mA at VGS 0.6 to 0.7 V: 100 um gives 0.15 to 0.9 mA/100 um at
* |VDS| 0.6 V and keeps the drop near 0.1 V; wider adds gate charge that the coupling must swing.
XMN0 A GN0 GND NB sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1 C GN1 GND NB sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Bridge pfets: W = 100 um, L = 0.35 um (the specification's length; lvt pfet starts there).
* 6.7 uA/um at VSG 0.6 V: the same width as the nfets gave the best light-load VSTORE in the sweep.
XMP0 A GP0 VSTORE PB sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 C GP1 VSTORE PB sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* BBCC: four small switches (the bulk-biasing bridge rectifier paper, section II), W = 1 um:
* they only charge the well capacitance (a few pF) by the leg's excursion each crest.
* MB1 C->NB while C is lowest (gate GN1 high with A's crest), MB2 A->NB while A is lowest.
XMB1 C GN1 NB NB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 A GN0 NB NB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MB3 A->PB while A is highest (gate GP0 low with C's trough), MB4 C->PB while C is highest.
XMB3 A GP0 PB PB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 C GP1 PB PB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate coupling: 20 x 20 um cap_mim (0.8 pF) against about 0.2 pF of gate: coupling k = 0.8,
* enough drive at -5 dBm, while the bias keeps the crossing current small (sweep: k 0.7 to 0.85).
XCN0 C GN0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCN1 A GN1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP0 C GP0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP1 A GP1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Gate bias: 1 Mohm res_xhigh_po (w 0.35 um): 0.8 us with the coupling cap, 800 RF periods, so
* the gate's DC follows VSTORE's rise but not the RF swing.
XRN0 GN0 VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRN1 GN1 VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRP0 GP0 VSTORE GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRP1 GP1 VSTORE GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
* VBN: 44 Mohm from VSTORE into a diode-connected nfet_01v8_lvt W = 120 um, L = 0.15 um (the
* bridge's own device, so the crossing current tracks the corner): 26 nA at VSTORE 1.4 V is
* 0.22 nA/um, VGS about 0.24 V at tt (table nfet_01v8_lvt L=0.15 tt: 0.38 nA/um at 0.25 V).
* A lower VBN kept VSTORE higher under the MCU's 40 uA (scratch, tt: VBN 0.30 V 1.337 V,
* 0.24 V 1.369 V) and costs little PCE at -5 dBm, where VBN sits at VSTORE/2 anyway.
XRB VSTORE VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=6000
XMBN VBN VBN GND NB sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends rect_core
