* clamp_step: second review, case 1 -- a power step to +5 dBm with the foot off at 1.4 V
* VSTORE carries 20 pF and 1 Mohm. A Thevenin source (a 0 -> 1.414 V ramp over 100 us behind
* 10 kohm: 1.40 V on the 1 Mohm once the foot is off) brings it to 1.40 V and holds it there
* while the reference settles and the foot turns off. The first fixture, 1.54 V behind 100 kohm
* (14 uA at most), stalled at 0.725 V at ff_hot once both start-up stacks are on before RDY
* (clamp, stack B's foot): RDY never rose and the step met the foot on (1.28 V, CI run of commit
* 44ea530; docs/failures.md, entry 55). After the step the 10 kohm takes back about 47 uA at
* 1.88 V, 3 % of the step. At 250 us the bridge at +5 dBm is stood in for by
* its Norton equivalent: a 1.5 mA current source (the top of its 0.7 to 1.5 mA range) with a
* 2 ns edge, far stiffer than VSTORE (its source voltage is kept out of the model), held for 30 us,
* so that the sustained +5 dBm state is judged, not only the first peak (with the bang-bang control
* of milestone 2 the feet let go at the end of each 7 us stretch and VSTORE peaked again every 3 to
* 7 us: docs/failures.md, entry 58; the linear loop of review R2 holds it). Max step 0.5 ns over the
* whole run (the guard below resolves only the first peak); the figure moves < 10 mV at 0.25 ns.
* About 10 min a corner.
* Prints vstore_pre_v (just before the step), rdy_pre_v and fga_pre_v / fgb_pre_v (RDY and the
* feet's gates over the last microsecond before it), vstore_max_v (the highest VSTORE in the 30 us
* after the step), vstore_settle_v (at the end) and vstore_range_v (max - min of VSTORE over the
* last 10 us, 270 to 280 us: row clamp_settle_range, R2). Both are printed only when the case is reached:
* RDY high (> 1 V) and both feet off (gates < 0.1 V) before the step; else the row has no value.
VW W 0 PWL(0 0 100u 1.414)
RW W VSTORE 10k
CL VSTORE 0 20p
RL VSTORE 0 1meg
IBR 0 VSTORE PWL(0 0 250u 0 250.002u 1.5m)
XREF VSTORE 0 VREF VBP RDY nano_ref
* time-step guard: a dummy pulse train whose edges force steps of <= 0.1 ns for 200 ns after the step
VTG TG 0 PULSE(0 1 250u 0.1n 0.1n 0.1n 0.4n 500)
RTG TG 0 1meg
XCLAMP VSTORE 0 VREF VBP RDY clamp
* KLU (review R5's lever): at tt the same vstore_max_v (1.91413 V) and vstore_range_v (2.012 mV) as
* the default solver in the CI rehearsal of commit db9523f (entry 137)
.option klu
.control
set num_threads=1
tran 0.1n 280u 0 0.5n uic
meas tran vstore_pre_v find v(VSTORE) at=249.9u
meas tran rdy_pre_v min v(rdy) from=249u to=249.9u
meas tran fga_pre_v max v(xclamp.fga) from=249u to=249.9u
meas tran fgb_pre_v max v(xclamp.fgb) from=249u to=249.9u
meas tran peak_after_v max v(VSTORE) from=250u to=280u
meas tran vstore_settle_v find v(VSTORE) at=279.9u
* vstore_range_v: VSTORE's range over the last 10 us of the 30 us after the step (R2: no saw-tooth)
meas tran late_max max v(VSTORE) from=270u to=280u
meas tran late_min min v(VSTORE) from=270u to=280u
let vstore_range_v = late_max - late_min
if rdy_pre_v > 1.0 and fga_pre_v < 0.1 and fgb_pre_v < 0.1
  echo "vstore_max_v = $&peak_after_v"
  echo "vstore_range_v = $&vstore_range_v"
else
  echo "clamp_step: RDY low or a foot on before the step: the case is not reached, no vstore_max_v and no vstore_range_v"
end
write clamp_step.raw v(VSTORE) v(xclamp.fga) v(xclamp.fgb) v(xclamp.out) v(xclamp.kb) v(xclamp.sn) v(xclamp.k2b) v(xclamp.cs) v(xclamp.bk) v(xclamp.tap) v(vref) v(rdy)
.endc
.end
