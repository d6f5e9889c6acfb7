nano_ref slope and dip bench: RDY held through a 1 mV/ns edge, reset by a dip (review M1, M9)
* VSTORE 0 -> 1.35 V in 100 ns, held; at 50 us (RDY is up by then at every corner) a 1 mV/ns ramp
* to 1.9 V (550 ns), held; at 70 us a fall to 0.5 V in 0.5 us, held 2 us (below the reference's
* minimum), back to 1.35 V at 73 us, held to 120 us.
* Prints: rdy_us (first rise, from t = 0), rdy_falls (falls of RDY after its first rise while
* VSTORE >= 1.0 V, before the dip: must be 0), vref_pre_v (VREF at 49.9 us), vref_exc_pct (largest
* VREF excursion from vref_pre_v over 50 to 70 us), vref_1v9_pct (VREF at 69.9 us against
* vref_pre_v: the static line part of it), rdy_dip_v (RDY at 73.5 us: low if the dip reset it),
* rdy_back_us (RDY's rise again, from VSTORE's return at 73 us), rdy_back_err_pct (VREF then
* against VREF at 120 us).
VS vs 0 pwl(0 0 100n 1.35 50u 1.35 50.55u 1.9 70u 1.9 70.5u 0.5 72.5u 0.5 73u 1.35 120u 1.35)
X1 vs 0 vref vbp rdy nano_ref
.control
set num_threads=1
tran 10n 120u 0 50n uic
meas tran trdy when v(rdy)=0.675 rise=1
meas tran vref_pre_v find v(vref) at=49.9u
meas tran vmax max v(vref) from=50u to=70u
meas tran vmin min v(vref) from=50u to=70u
meas tran v69 find v(vref) at=69.9u
meas tran rdy_dip_v find v(rdy) at=73.5u
meas tran tback when v(rdy)=0.675 rise=1 from=73.5u
meas tran vback find v(vref) when v(rdy)=0.675 rise=1 from=73.5u
meas tran vend find v(vref) at=120u
let rdy_us = trdy*1e6
* falls: samples where RDY (above half of VSTORE) goes low, after the first rise, VSTORE >= 1 V, before 70 us
let n = length(time)
let hi = v(rdy) gt 0.5*v(vs)
let h0 = hi[0,n-2]
let h1 = hi[1,n-1]
let tt1 = time[1,n-1]
let vs1 = v(vs)[1,n-1]
let ff = h0*(1 - h1)*(vs1 ge 1.0)*(tt1 gt trdy)*(tt1 lt 70u)
let rdy_falls = mean(ff)*length(ff)
let up = 100*(vmax/vref_pre_v - 1)
let dn = 100*(1 - vmin/vref_pre_v)
let vref_exc_pct = up
if dn > up
  let vref_exc_pct = dn
end
let vref_1v9_pct = 100*(v69/vref_pre_v - 1)
let rdy_back_us = (tback - 73u)*1e6
let rdy_back_err_pct = 100*(vback/vend - 1)
echo "rdy_us = $&rdy_us"
echo "rdy_falls = $&rdy_falls"
echo "vref_pre_v = $&vref_pre_v"
echo "vref_exc_pct = $&vref_exc_pct"
echo "vref_1v9_pct = $&vref_1v9_pct"
echo "rdy_dip_v = $&rdy_dip_v"
echo "rdy_back_us = $&rdy_back_us"
echo "rdy_back_err_pct = $&rdy_back_err_pct"
write vref_slope.raw v(vs) v(vref) v(rdy)
.endc
.end
