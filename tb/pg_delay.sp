* pg_delay: PG's delay against overdrive (own row pg_delay; architecture 4.4: the comparator's
* budget is <= 20 us at 100 mV overdrive; the datasheet's curve of delay against overdrive)
* nano_ref + pg_det on an ideal VSTORE: a ramp 0 -> 1.00 V in 100 us (under the PG window), held to
* 400 us while VREF settles and RDY rises (RDY <= 60 us after 0.9 V, architecture 4.4); then five
* steps, each from 0.90 V (under the falling threshold, 0.97 to 0.99 V) to 1.10 V + OD in 100 ns,
* held 150 us, back to 0.90 V for 150 us: OD = 20, 50, 100, 200, 300 mV over the rising
* threshold's nominal 1.10 V (the measured threshold is 1.097 to 1.108 V over the corners, pg_rise:
* the overdrive over the corner's own threshold is within 8 mV of OD).
* Delay: from the step's midpoint to PG passing 0.7 v(VSTORE) (the project's logic high);
* printed as delay_od20_us ... delay_od300_us. A step that PG does not answer within its 150 us
* leaves its measure failed, and the run with it (no figure).
VS vstore 0 PWL(0 0 100u 1.0 400u 1.0 400.1u 0.9
+ 700u 0.9 700.1u 1.12 850u 1.12 850.1u 0.9
+ 1000u 0.9 1000.1u 1.15 1150u 1.15 1150.1u 0.9
+ 1300u 0.9 1300.1u 1.20 1450u 1.20 1450.1u 0.9
+ 1600u 0.9 1600.1u 1.30 1750u 1.30 1750.1u 0.9
+ 1900u 0.9 1900.1u 1.40 2050u 1.40 2050.1u 0.9 2200u 0.9)
Xref vstore 0 vref vbp rdy nano_ref
Xpg  vstore 0 vref vbp rdy pg pg_det
CPG pg 0 50f
.control
set num_threads=1
tran 50n 2200u 0 0.5u uic
meas tran d20 trig v(vstore) val=1.01 rise=1 from=699u targ v(pg) val=0.784 rise=1 from=699u
meas tran d50 trig v(vstore) val=1.025 rise=1 from=999u targ v(pg) val=0.805 rise=1 from=999u
meas tran d100 trig v(vstore) val=1.05 rise=1 from=1299u targ v(pg) val=0.84 rise=1 from=1299u
meas tran d200 trig v(vstore) val=1.10 rise=1 from=1599u targ v(pg) val=0.91 rise=1 from=1599u
meas tran d300 trig v(vstore) val=1.15 rise=1 from=1899u targ v(pg) val=0.98 rise=1 from=1899u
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
