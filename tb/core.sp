* rect_core alone behind the board match: -5 dBm available power into 2 kohm and 100 pF (row core_pce
* of signoff/rect_core.toml). The same source, match and load as the pce bench, without the clamp,
* the reference and the detector; NB carries the p-well to deep n-well junction as in the top
* (0.5 pF to VSTORE), PB only its own well. Cold start from 0 V (uic), 4 us (3 us left VSTORE 0.59 %
* from settled at ss_cold with the resistor-set bias of review R1, docs/failures.md entries 86 and 106);
* post: pce.py over the last 200 whole periods.
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/loads.spice
XSRC sp sn rfsrc pdbm=-5
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore 0 nb pb rect_core
CDPW nb vstore 0.5p
XLOAD vstore 0 rcload r=2k c=100p
.control
set num_threads=1
tran 20p 4u 0 27p uic
write core.raw v(vstore) v(xdut.a) v(xdut.c) v(nb) v(pb)
.endc
.end
