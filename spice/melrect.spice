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
* Deep n-well (on VSTORE) under the core's p-well NB: p-well to deep n-well, and the p-substrate
* to deep n-well; areas in um^2 and perimeters in um from the core's planned footprint
* (p-well 60 x 25 um, deep n-well 80 x 45 um).
XDPW NB VSTORE sky130_fd_pr__model__parasitic__diode_pw2dn area=1500 perim=170
XDDN GND VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=250
.ends melrect
