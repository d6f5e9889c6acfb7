* pg_early: VSTORE steps to 0.95 V, below the threshold: PG must never rise (second review, case 4)
* nano_ref + pg_det on an ideal VSTORE: 0 -> 0.95 V in 1 us, held 500 us. While VREF is still
* settling, VDIV (0.507 V) can sit above VREF; the comparator's decision is forced low until RDY.
* Post (pgstate.py --mode edges) prints pg_edges (must be 0) from pg_early.raw.
VS vstore 0 PWL(0 0 1u 0.95 501u 0.95)
Xref vstore 0 vref vbp rdy nano_ref
Xpg  vstore 0 vref vbp rdy pg pg_det
CPG pg 0 50f
.control
set num_threads=1
tran 10n 501u 0 50n uic
write pg_early.raw v(vstore) v(pg)
.endc
.end
