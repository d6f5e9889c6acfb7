nano_ref fast-edge bench: cold starts stood in by sources (review M7)
* X1: VSTORE 0 -> 1.35 V in 100 ns, -> 1.9 V at 1 us, held to 100 us (+5 dBm cold start).
* X2: VSTORE 0 -> 1.0 V in 100 ns, held (weak RF).
* X3: VSTORE 0 -> 1.35 V in 100 ns, held (review M7's case: RDY within ~12 us, VREF within 1 %).
* Three copies on three supplies in one run.
* Prints (X1; X2 with _1v0, X3 with _1v35 before the unit): vref_v (VREF at 100 us), rdy_us (RDY
* rises, from t = 0; RDY crosses half its supply), vref_at_rdy_v, rdy_err_pct (VREF at RDY against
* VREF at 100 us), vref_max_after_rdy_v, vref_min_after_rdy_v (extremes from RDY's rise to 100 us).
* A run where RDY never rises fails its measures and so voids the run.
VS1 vs1 0 pwl(0 0 100n 1.35 1u 1.9)
X1 vs1 0 vref1 vbp1 rdy1 nano_ref
VS2 vs2 0 pwl(0 0 100n 1.0)
X2 vs2 0 vref2 vbp2 rdy2 nano_ref
VS3 vs3 0 pwl(0 0 100n 1.35)
X3 vs3 0 vref3 vbp3 rdy3 nano_ref
.control
set num_threads=1
tran 10n 100u 0 50n uic
meas tran vref_v find v(vref1) at=100u
meas tran trdy when v(rdy1)=0.95 rise=1
meas tran vref_at_rdy_v find v(vref1) when v(rdy1)=0.95 rise=1
meas tran vref_1v0_v find v(vref2) at=100u
meas tran trdy2 when v(rdy2)=0.5 rise=1
meas tran vref_at_rdy_1v0_v find v(vref2) when v(rdy2)=0.5 rise=1
meas tran vref_1v35_v find v(vref3) at=100u
meas tran trdy3 when v(rdy3)=0.675 rise=1
meas tran vref_at_rdy_1v35_v find v(vref3) when v(rdy3)=0.675 rise=1
let rdy_us = trdy*1e6
let rdy_1v0_us = trdy2*1e6
let rdy_1v35_us = trdy3*1e6
let rdy_err_pct = 100*(vref_at_rdy_v/vref_v - 1)
let rdy_err_1v0_pct = 100*(vref_at_rdy_1v0_v/vref_1v0_v - 1)
let rdy_err_1v35_pct = 100*(vref_at_rdy_1v35_v/vref_1v35_v - 1)
* extremes after RDY: samples before RDY's rise are masked out (VREF is positive)
let after1 = time ge trdy
let after2 = time ge trdy2
let vref_max_after_rdy_v = vecmax(v(vref1)*after1)
let vref_min_after_rdy_v = -vecmax(-v(vref1)*after1 - 10*(1 - after1))
let vref_max_after_rdy_1v0_v = vecmax(v(vref2)*after2)
let vref_min_after_rdy_1v0_v = -vecmax(-v(vref2)*after2 - 10*(1 - after2))
echo "vref_v = $&vref_v"
echo "rdy_us = $&rdy_us"
echo "vref_at_rdy_v = $&vref_at_rdy_v"
echo "rdy_err_pct = $&rdy_err_pct"
echo "vref_max_after_rdy_v = $&vref_max_after_rdy_v"
echo "vref_min_after_rdy_v = $&vref_min_after_rdy_v"
echo "vref_1v0_v = $&vref_1v0_v"
echo "rdy_1v0_us = $&rdy_1v0_us"
echo "vref_at_rdy_1v0_v = $&vref_at_rdy_1v0_v"
echo "rdy_err_1v0_pct = $&rdy_err_1v0_pct"
echo "vref_max_after_rdy_1v0_v = $&vref_max_after_rdy_1v0_v"
echo "vref_min_after_rdy_1v0_v = $&vref_min_after_rdy_1v0_v"
echo "vref_1v35_v = $&vref_1v35_v"
echo "rdy_1v35_us = $&rdy_1v35_us"
echo "rdy_err_1v35_pct = $&rdy_err_1v35_pct"
write vref_fast.raw v(vs1) v(vref1) v(rdy1) v(vs2) v(vref2) v(rdy2) v(vs3) v(vref3) v(rdy3)
.endc
.end
