* pg_delay: PG's delay against overdrive (own row pg_delay; architecture 4.4: the comparator's
* budget is <= 20 us at 100 mV overdrive; the datasheet's curve of delay against overdrive)
* nano_ref + pg_det on an ideal VSTORE: a ramp 0 -> 1.00 V in 100 us (under the PG window), held to
* 400 us while VREF settles and RDY rises (RDY <= 60 us after 0.9 V, architecture 4.4); then, for
* each overdrive OD = 20, 50, 100, 200, 300 mV: 0.90 V for 100 us (under the falling threshold,
* 0.97 to 0.99 V: PG low), 1.05 V for 100 us (50 mV under the rising threshold's nominal 1.10 V;
* the VDIV filter, 5.2 us at tt, settles there), then a 100 ns step to 1.10 V + OD, held 150 us.
* The measured rising threshold is 1.097 to 1.108 V over the corners (pg_rise): the overdrive
* over the corner's own threshold is within 8 mV of OD. A first cut stepped from 0.90 V, 200 mV
* under the threshold, so that its delay held the VDIV filter's travel up to the threshold
* (20.6 us at ss_cold for OD = 100 mV; docs/failures.md): not an overdrive delay.
* Delay: from the step's midpoint to PG passing 0.7 v(VSTORE) (the project's logic high);
* printed as delay_od20_us ... delay_od300_us. A step that PG does not answer within its 150 us
* leaves its measure failed, and the run with it (no figure).
VS vstore 0 PWL(0.0u 0.000 100.0u 1.000 400.0u 1.000 400.1u 0.900 500.0u 0.900 500.1u 1.050
+ 600.0u 1.050 600.1u 1.120 750.0u 1.120 750.1u 0.900 850.0u 0.900 850.1u 1.050 950.0u 1.050
+ 950.1u 1.150 1100.0u 1.150 1100.1u 0.900 1200.0u 0.900 1200.1u 1.050 1300.0u 1.050
+ 1300.1u 1.200 1450.0u 1.200 1450.1u 0.900 1550.0u 0.900 1550.1u 1.050 1650.0u 1.050
+ 1650.1u 1.300 1800.0u 1.300 1800.1u 0.900 1900.0u 0.900 1900.1u 1.050 2000.0u 1.050
+ 2000.1u 1.400 2150.0u 1.400 2150.1u 0.900 2200.0u 0.900)
Xref vstore 0 vref vbp rdy nano_ref
Xpg  vstore 0 vref vbp rdy pg pg_det
CPG pg 0 50f
.control
set num_threads=1
tran 50n 2200.0u 0 0.5u uic
meas tran d20 trig v(vstore) val=1.085 rise=1 from=599.0u targ v(pg) val=0.784 rise=1 from=599.0u
meas tran d50 trig v(vstore) val=1.100 rise=1 from=949.0u targ v(pg) val=0.805 rise=1 from=949.0u
meas tran d100 trig v(vstore) val=1.125 rise=1 from=1299.0u targ v(pg) val=0.840 rise=1 from=1299.0u
meas tran d200 trig v(vstore) val=1.175 rise=1 from=1649.0u targ v(pg) val=0.910 rise=1 from=1649.0u
meas tran d300 trig v(vstore) val=1.225 rise=1 from=1999.0u targ v(pg) val=0.980 rise=1 from=1999.0u
let delay_od20_us = d20 * 1e6
let delay_od50_us = d50 * 1e6
let delay_od100_us = d100 * 1e6
let delay_od200_us = d200 * 1e6
let delay_od300_us = d300 * 1e6
echo "delay_od20_us = $&delay_od20_us"
echo "delay_od50_us = $&delay_od50_us"
echo "delay_od100_us = $&delay_od100_us"
echo "delay_od200_us = $&delay_od200_us"
echo "delay_od300_us = $&delay_od300_us"
.endc
.end
