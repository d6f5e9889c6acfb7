* melrect: the top (not a listed cell). Ports: RFP RFN (RF in), VSTORE (storage rail),
* PG (power-good to the MCU), GND.
* It holds the four leaves, the on-chip store CL and the deep n-well junction diodes, which
* Magic does not extract and so stay outside the drawn core (melrect architecture, section 2).
.subckt melrect RFP RFN VSTORE PG GND
XCORE RFP RFN VSTORE GND NB PB rect_core
XCLAMP VSTORE GND VREF VBP RDY clamp
XREF VSTORE GND VREF VBP RDY nano_ref
XPG VSTORE GND VREF VBP RDY PG pg_det
* CL: on-chip store, 2 x (100 x 100 um) cap_mim, about 40 pF: the first nanoseconds of a 2 mA MCU
* burst (4 pC in 2 ns is 0.1 V on 40 pF) before the board's store and its bond wire answer.
XCL VSTORE GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
* Deep n-well (on VSTORE) under the core's p-well NB, from the core's planned footprint (p-well
* 60 x 25 um, deep n-well 80 x 45 um; areas in um^2, perimeters in um).
* p-substrate to deep n-well: the kit's diode.
XDDN GND VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=250
* p-well to deep n-well: its junction capacitance, 0.5 pF (what the kit's diode_pw2dn gives for
* this area at -0.5 V, tt). The kit's diode_pw2dn itself is not used: here it gives no current up
* to 0.5 V forward and 122 uA in one step at 0.6 V (ss, 0 C), and with it on NB the RF benches
* stalled at ss_cold (12 Newton iterations a step, NB dragged up to VSTORE); docs/failures.md.
* The junction is reverse-biased in operation (NB at or below GND, VSTORE above), which
* bulk_fwd_v checks in the pce and clamp benches.
CDPW NB VSTORE 0.5p
.ends melrect
