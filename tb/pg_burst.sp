* pg_burst: no PG edge under a 150 mV pk-pk 1 MHz burst at VSTORE = 1.30 V (F6)
* nano_ref + pg_det on an ideal VSTORE: 0 -> 1.30 V in 100 us, hold; at 400 us a burst of
* 20 cycles of 1 MHz, 75 mV amplitude (150 mV pk-pk), starting and ending at zero phase.
* Post (pgstate.py --mode burst) prints spurious_edges from pg_burst.raw; the deck prints
* vref_shift_mv: VREF's mean over the burst (400 to 420 us) minus its mean over 370 to 400 us.
VS vdc 0 PWL(0 0 100u 1.30)
BB vstore vdc V = 0.075*sin(6.283185307e6*(time-400u))*(time>=400u)*(time<=420u)
Xref vstore 0 vref vbp rdy nano_ref
Xpg  vstore 0 vref vbp rdy pg pg_det
CPG pg 0 50f
.control
set num_threads=1
tran 20n 500u 0 20n uic
meas tran vref_pre avg v(vref) from=370u to=400u
meas tran vref_burst avg v(vref) from=400u to=420u
let vref_shift_mv = 1000*(vref_burst - vref_pre)
echo "vref_shift_mv = $&vref_shift_mv"
write pg_burst.raw v(vstore) v(pg)
.endc
.end
