* rect_core: differential-drive CMOS bridge rectifier with a bulk-biasing control circuit (BBCC),
* gate coupling capacitors and a resistor-set replica gate bias. The drawn core of melrect.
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
*   - the drive that this gives away is taken back by the bias: VBP sits 0.08 to 0.33 V under
*     VSTORE (replica, so the crossing current tracks the corner), VBN at 0.20 to 0.39 V
*     (ff_hot to ss_cold, -5 dBm asleep);
*   - n coupling 0.2 pF (was 0.8): the n gate dips about 0.18 V under GND instead of 0.32 V.
* Weaker p coupling also cut the reverse conduction at light load: the chain proxy (-5 dBm into
* 35 kohm) rose from 1.444 to 1.516 V at tt; gate stress there 2.26 -> 1.86 V (scratch runs).
* Not met: +5 dBm. The bridge pfet's drop at the crest stays 0.34 to 0.40 V (1 to 2 mA peaks in
* 100 um), so the nfet's gate-drain (crest of the leg less the n gate's dip) is 1.99 V at
* VSTORE 1.48 V and 2.09 V at 1.58 V (ss 0 C): see the hand-back report.
*
* Bias (M8, review of milestone 2 R1): VBN and VBP from replicas fed by a resistor from VSTORE
* (XRB, 8 Mohm), a current that does not follow the crest: see the bias section below. (The first
* bias was fed from the crest through PB and ran away at light load: docs/failures.md, entry 61.)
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
* W = 2 um: the p gates swing less than the n gates (bulk_fwd_v 0.16 V at +5 dBm, tt).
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
* Gate bias: 1 Mohm res_xhigh_po (w 0.35 um, 150 um, drawn as 2 straight units of 75 um): 0.4 us
* with the gate's 0.4 pF, 400 RF periods, so the gate's DC follows VSTORE but not the RF swing.
* Not 250 kohm: the gate node has no DC path but its feed (igcmod = igbmod = 0 in the kit's lvt
* models, the cap_mim is an ideal capacitor), and the "0.18 uA out of each p gate" that 1 Mohm seemed
* to show at ff_hot (docs/failures.md, 81) is ngspice's: with reltol 1e-3 the gate node's KCL is
* solved only to about 1e-3 of its RF displacement current (0.3 to 0.9 mA peak), and that residual
* sat as a DC bias of 0.19 uA in one run. The same old core, same corner: 1.298 V with the p gate
* 0.19 V under VBP at reltol 1e-3; 1.437 V and 0.017 V at reltol 1e-4; 1.434 V and 0.018 V at 1e-3
* with 0 V sources in the gate's branches (which measure 20 nA in the feed, into the pfets' gate
* charge, within the window's error) (docs/failures.md, 101). 1 Mohm keeps the bridge's RF-off
* relaxation as slow as the old core's (4x faster with 250 kohm, 84) and its RF loss at 0.3 uW.
XRN0 GN0 VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRN1 GN1 VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRP0 GP0 VBP GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRP1 GP1 VBP GND sky130_fd_pr__res_xhigh_po w=0.35 l=150
* Gate clips (review of milestone 2, R3, second half; docs/failures.md, entries 120 to 126 and 130):
* a diode-connected device across each feed, so that a gate can go no further than about its
* replica's VGS past its rail. The n gates: XMCL0/1, drain and gate on VBN, source on GN0/GN1. With
* the gate above GND the clip's VGS = VBN - v(GN) is under the replica's and it carries less than
* XMBN's density; at v(GN) = 0 V it carries the same density (0.7 to 4 nA/um: VBN is the VGS of
* XMBN), at every corner, and 10x more every 0.1 V lower (gm/ID 23 to 27 /V: 0.17 uA/um at VGS 0.5 V
* tt, 9.4 uA/um at 0.7 V; table nfet_01v8_lvt L 0.15). Above VBN it is off (its VGS is 0). So it
* turns on where the trough crosses GND, whatever the corner, and rectifies only the part of the
* swing under GND: its charge lifts the gate's mean, and the feed returns that charge to VBN (no DC
* into VBN). W = 10 um (one bridge finger): at the RF's turn-on under the 1.40 V hold the n gate's
* mean falls about 0.4 V (the leg it is coupled from drops from the rail to mid-swing), 0.3 pF x 0.4
* V = 120 fC to put back within the 20 ns ramp: 6 fC a period, about 50 uA for 0.15 ns at VGS 0.7 V
* (GN 0.4 V under GND): 10 um. At -5 dBm asleep (trough about -0.18 V) it lifts the gate's mean by
* 0.04 V (sleep bench, entry 124). Gate-source at most VBN + the trough, under 0.8 V; bulk NB (the
* trough forward-biases its source to NB by as much as the BBCC's devices see on the legs, and only
* while clipping).
XMCL0 VBN VBN GN0 NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCL1 VBN VBN GN1 NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The p gates: XMCP0/1, drain and gate on VBP, source on GP0/GP1. At the same turn-on the p gate
* coupled from the rising leg goes 0.6 V over VSTORE (2.03 V gate-drain on MP0, as high as MN's:
* scratch, entry 120), so the n clip alone leaves the row missed (2.04 V, entry 124). Not an lvt
* device: the lvt pfet's threshold is 0.28 V, so from VBP it turned on where the p gate's crest
* crosses VSTORE, and at -5 dBm asleep that crest sits about 0.27 V over VSTORE every period: it
* pulled the p gates' mean 0.18 V under VBP and the sleep bench's level from 1.503 to 1.424 V (entry
* 124). pfet_01v8 L 0.15 (threshold about 0.45 V): 15 nA/um at VSG 0.4 V, 0.27 uA/um at 0.6 V, 3.8
* uA/um at 0.8 V (tt; 10x less at ss, 20x more at ff), so with VBP 0.2 V under VSTORE it starts near
* VSTORE + 0.3 V and carries about 40 uA at the turn-on's VSTORE + 0.6 V (W = 10 um). Bulk PB.
XMCP0 VBP VBP GP0 PB sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCP1 VBP VBP GP1 PB sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XDN, XDP: 19 x 12 um cap_mim (0.5 pF; 12 um tall, as the cap row's tallest) on VBN and VBP: the
* clips draw their charge from the bias nodes (about 120 fC at the turn-on), which the replicas' 27
* to 150 nA refill only in microseconds (turn-on stress 1.79 V with them, 1.86 V without: scratch,
* entry 122). VBN's to VSTORE and VBP's to GND, each toward the side its replica settles from fast:
* from a cold start VSTORE's rise lifts VBN, which its diode XMBN pulls down at once, while VBP is
* held low and XMBP, its VSG large, pulls it up. The other way round (VBN to GND, VBP to VSTORE) VBN
* charged through XRB's 27 nA and the pce bench's VSTORE was still rising at 3 us (entry 125). On
* VSTORE, XDN also carries a falling VSTORE into VBN (the model bench's release at tt -10 dBm:
* VBN 0.05 V under GND, 0.09 V over it with XDN on GND), which deepens a dip but does not move
* the level it ends at (entry 132).
XDN VBN VSTORE sky130_fd_pr__cap_mim_m3_1 w=19 l=12
XDP VBP GND sky130_fd_pr__cap_mim_m3_1 w=19 l=12

* ---- bias from a resistor-set current (review of milestone 2, R1) ---------------------------
* The crest-fed bias (a pfet from PB gated by VSTORE) fed itself: its current grew with the crest's
* overshoot above VSTORE, which the larger offsets it set made larger (docs/failures.md, entry
* 61). Here the current does not see the crest at all: XRB from VSTORE sets it, bounded by
* VSTORE / XRB whatever the RF does, and no loop closes through the legs. It grows with VSTORE
* (about 5 x from the pce bench's 0.55 V to 1.5 V), which moves the offsets only by n UT ln 5,
* about 0.06 V (subthreshold replicas).
* XRB: 8 Mohm res_xhigh_po (w 0.35 um, 1200 um): 27 nA at VSTORE 0.55 V, 150 nA at 1.5 V, 40 nA at
* 0.6 V (-12 dBm): at ss_cold, -12 dBm into 20 kohm, VBN is 0.339 V at 5 us and 0.364 V at 16 us
* and VSTORE 0.524 / 0.595 V (the crest-fed bias: 0.419 V at 5 us), so the bias comes up in a few us
* but VSTORE still creeps with it (R4, failures 105). Drawn as 11 straight units
* of 109 um in one block south of the rows (each extracted unit is a nonlinear body with two inner
* nodes, so few and long: the 64-unit drawing ran the benches 1.6 to 2 times as long, failures 97).
* Not a long-channel MOS: a pfet_01v8_lvt 0.42/20 from VSTORE (gate GND) gives 520 nA at 1.4 V but
* 3.7 nA at 0.5 V (tt) and less at ss, and a pfet_01v8 0.42/20 172 nA and 1 pA: the bias would not
* come up at -12 dBm (R4), where the resistor still gives 35 to 45 nA (failures 102).
XRB VSTORE VBN GND sky130_fd_pr__res_xhigh_po w=0.35 l=1200
* XMBN: n replica, the bridge's own finger (10 um x 0.15 um), 40 um: 27 / 150 nA is 0.7 / 3.7
* nA/um, VBN 0.26 / 0.33 V at tt (gm/ID tables, nfet_01v8_lvt L 0.15: 0.29 V at 1 nA/um tt,
* 0.40 ss, 0.15 ff; the diode's own VDS is lower than the table's 0.6 V, so a little higher);
* the bridge nfet then carries 2.5 x the replica's current at the crossing.
XMBN VBN VBN GND NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMMX: a quarter of XMBN (one 10 um finger) into the p replica, 7 to 40 nA. A 1:1 mirror (as the
* crest-fed bias had) gave VBP 0.13 V under VSTORE at ff_hot and the rail 1.34 V there (scratch,
* 1 Mohm feeds); a quarter, 0.09 V.
XMMX VBP VBN GND NB sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMBP: p replica, the bridge's pfet finger, 10 um: 0.7 to 4 nA/um, VSG 0.2 V at tt (the pce
* bench's VSTORE), under 0.1 V at ff_hot, where the lvt pfet leaks 110 nA/um at VSG = 0 (gm/ID
* table, L 0.35 ff 70 C) and the offset must be smallest.
* Measured (scratch sleep proxy on the drawn core's extraction, -5 dBm into 1 Mohm, VSTORE 1.45 to
* 1.58 V): VBN / VSTORE - VBP 0.309 / 0.203 V tt, 0.385 / 0.327 V ss_cold, 0.199 / 0.077 V ff_hot
* (docs/failures.md, 105).
XMBP VBP VBP VSTORE PB sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends rect_core
