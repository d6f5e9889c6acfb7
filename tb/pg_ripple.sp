* pg_ripple: shift of PG's rising threshold under a 1 MHz ripple on VSTORE (F10, stretch)
* Two copies of nano_ref + pg_det in one run, on the same sweep 0 -> 0.9 V in 50 us, then
* 0.9 -> 1.3 -> 0.9 V at 1 V/ms: copy 1 on the clean sweep (vstore, pg), copy 2 with a 1 MHz
* ripple of 50 mV amplitude (100 mV pk-pk) added from 100 us on (vstorer, pgr).
* The rising threshold of each copy is the sweep's value (the clean VSTORE) where its PG rises
* through 0.6 V; shift_mv is copy 2's minus copy 1's, and
* rejection_db = 20 log10(50 mV / |shift|), with |shift| floored at 0.1 mV (the sweep moves 0.1 mV
* in the 100 ns time step, 10 points a ripple cycle), so rejection_db reads at most 54 dB.
VS vstore 0 PWL(0 0 50u 0.9 450u 1.3 850u 0.9)
BR vstorer vstore V = 0.05*sin(6.283185307e6*(time-100u))*(time>=100u)
Xref1 vstore 0 vref1 vbp1 rdy1 nano_ref
Xpg1  vstore 0 vref1 vbp1 rdy1 pg pg_det
CPG1 pg 0 50f
Xref2 vstorer 0 vref2 vbp2 rdy2 nano_ref
Xpg2  vstorer 0 vref2 vbp2 rdy2 pgr pg_det
CPG2 pgr 0 50f
.control
set num_threads=1
tran 100n 850u 0 100n uic
meas tran t_clean when v(pg)=0.6 rise=1
meas tran t_ripple when v(pgr)=0.6 rise=1
meas tran vth_clean find v(vstore) at=t_clean
meas tran vth_ripple find v(vstore) at=t_ripple
let shift_mv = 1000*(vth_ripple - vth_clean)
let ashift = abs(vth_ripple - vth_clean)
if ashift < 1e-4
  let ashift = 1e-4
end
let rejection_db = 20*log10(0.05/ashift)
echo "vth_clean_v = $&vth_clean"
echo "vth_ripple_v = $&vth_ripple"
echo "shift_mv = $&shift_mv"
echo "rejection_db = $&rejection_db"
write pg_ripple.raw v(vstore) v(pg) v(vstorer) v(pgr)
.endc
.end
