* melrect pce bench: -5 dBm available power into 2 kohm and 100 pF (row pce, bulk_bias_pce)
* Floating 50 ohm source -> board L-match -> whole top -> RC load. Cold start from 0 V (uic, no .ic):
* 4 us is 3660 RF periods. VSTORE's RC settles in about 1 us (2 kohm x 140 pF = 0.28 us), but the
* resistor-set gate bias charges VBN through XRB (8 Mohm) and at ss_cold a 3 us run still drifted
* 0.64 % across the window (CI rehearsal of commit 4a4bead: no value; the core bench needed the
* same 4 us, docs/failures.md, entries 86 and 106).
* Post (python/melrect/pce.py): pce_pct over the last 200 whole periods, bulk_fwd_v there.
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/loads.spice
XSRC sp sn rfsrc pdbm=-5
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r=2k c=100p
* KLU (review R5's lever): at tt, pce_pct 46.9855 % against 46.9899 % with the default solver and
* bulk_fwd_v 0.09176 V against 0.09181 V; 511 s against 631 s, on a shared machine under different
* loads (docs/failures.md, entry 137)
.option klu
.control
set num_threads=1
tran 20p 4u 0 27p uic
write pce.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb)
.endc
.end
