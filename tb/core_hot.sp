* core_hot: rect_core alone behind the board match at +5 dBm, VSTORE held at the clamp's knee
* (own row bulk_bias_hot, invariant 1; design review of milestone 2, R7).
* The state a sustained +5 dBm leaves the core in once the clamp holds the rail: the bridge carries
* the whole excess at its largest drops, and the BBCC must still hold NB at the lowest and PB at
* the highest node. The locked row bulk_bias_clamp judges it in the whole chip (the clamp bench,
* about 20 to 45 min a corner); this bench is the core alone, short enough for a planted fault to
* rerun it at every corner. Same source, match and load as the clamp bench (+5 dBm, 1 Mohm and
* 20 pF); NB carries the p-well to deep n-well junction as in the top (0.5 pF to VSTORE), PB only
* its own well. VSTORE is held by an ideal source behind 10 ohm, ramped 0 -> 1.52 V in 0.1 us
* from 0 V (the clamp's knee, 1.521 to 1.525 V at the three corners by clamp_iv): an ideal clamp,
* which takes what the bridge delivers (0.90 to 1.01 mA over the last 400 periods, about 10 mV
* across the 10 ohm; tt / ss_cold / ff_hot, CI run of commit 8537977).
* Cold start from 0 V (uic), 20 ps max step (the clamp bench's); post: pce.py over the last 400
* whole periods (0.44 us of 2.5 us: the gate bias's 1 Mohm feeds settle in about 0.4 us).
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/loads.spice
XSRC sp sn rfsrc pdbm=5
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore 0 nb pb rect_core
CDPW nb vstore 0.5p
XLOAD vstore 0 rcload r=1meg c=20p
VH vh 0 PWL(0 0 0.1u 1.52)
RH vh vstore 10
* KLU (review R5's lever): at tt the same vdiff_max_v (1.9536 V), gate_stress_v (1.9246 V) and
* bulk_fwd_v (0.19332 V) as the default solver in the CI rehearsal of commit db9523f (entry 137)
.option klu
.control
set num_threads=1
save v(vstore) v(xdut.a) v(xdut.c) v(nb) v(pb) v(xdut.gn0) v(xdut.gn1) v(xdut.gp0) v(xdut.gp1)
tran 20p 2.5u 0 20p uic
write core_hot.raw v(vstore) v(xdut.a) v(xdut.c) v(nb) v(pb) v(xdut.gn0) v(xdut.gn1) v(xdut.gp0) v(xdut.gp1)
.endc
.end
