* melrect sensitivity bench: -12 dBm available power into 20 kohm and 20 pF (row vstore_sensitivity)
* Cold start from 0 V; 5 us (20 kohm x 60 pF = 1.2 us). Post: vstore_v, the mean over the last
* 200 whole periods, refused unless VSTORE drifts < 0.5 % across them. At ss_cold 5 us ends on a
* shelf (0.42 V) while the n gates' bias settles; a 16 us run settled at 0.579 V from 13 us on
* (docs/failures.md, entry 54): there the figure is below the steady state.
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/loads.spice
XSRC sp sn rfsrc pdbm=-12
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r=20k c=20p
.control
set num_threads=1
tran 20p 5u 0 27p uic
write sensitivity.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb)
.endc
.end
