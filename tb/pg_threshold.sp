* pg_threshold: PG rising and falling thresholds over one slow sweep of VSTORE
* nano_ref + pg_det on an ideal VSTORE. A fast ramp 0 -> 0.8 V in 10 us (below the PG window;
* PG is first judged at 0.9 V), then the slow sweep 0.8 -> 1.5 -> 0.6 V at 0.1 V/ms.
* Post (pgstate.py --mode threshold) prints rise_v, fall_v, hyst_v, edges from pg_threshold.raw.
VS vstore 0 PWL(0 0 10u 0.8 7.01m 1.5 16.01m 0.6)
Xref vstore 0 vref vbp rdy nano_ref
Xpg  vstore 0 vref vbp rdy pg pg_det
CPG pg 0 50f
.control
set num_threads=1
tran 2u 16.01m 0 5u uic
meas tran vref_v avg v(vref) from=1m to=16m
echo "vref_v = $&vref_v"
write pg_threshold.raw v(vstore) v(pg)
.endc
.end
