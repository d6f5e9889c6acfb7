* melrect clamp bench: +5 dBm available power into 1 Mohm and 20 pF, from 0 V (rows vstore_clamp,
* bulk_bias_clamp; own row clamp_vdiff, F9). The whole run is judged for vstore_max_v and
* vdiff_max_v; bulk_fwd_v over the last 400 periods.
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/loads.spice
XSRC sp sn rfsrc pdbm=5
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r=1meg c=20p
.control
set num_threads=1
tran 20p 4u 0 20p uic
meas tran vstore_max_v max v(vstore)
echo "vstore_max_v = $&vstore_max_v"
write clamp.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1)
.endc
.end
