* pg_ramp: PG response to a 100 us ramp of VSTORE from 0 to 1.4 V, held 300 us (F5)
* nano_ref + pg_det on an ideal VSTORE.
* Post (pgstate.py --mode ramp) prints rise_us (from the ramp's start at t = 0) and
* vstore_at_rise_v from pg_ramp.raw.
VS vstore 0 PWL(0 0 100u 1.4 400u 1.4)
Xref vstore 0 vref vbp rdy nano_ref
Xpg  vstore 0 vref vbp rdy pg pg_det
CPG pg 0 50f
.control
set num_threads=1
tran 10n 400u 0 50n uic
write pg_ramp.raw v(vstore) v(pg)
.endc
.end
