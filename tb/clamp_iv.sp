* clamp_iv: clamp I-V with the reference running (reviews F3, M3, M4) and the backstop alone (M1)
* VSTORE from an ideal source: 0 -> 1.2 V in 100 us, held to 200 us so the reference settles
* (RDY high, feet off), then swept 1.2 -> 1.95 V and back to 1.3 V at 1 V/ms, slow against the
* control's microsecond lag (tap RC, comparator slew), so the sweep is quasi-static.
* XCLAMP is the clamp as used; XBACK is a second clamp on the same source with its VREF and RDY
* tied to VSTORE (a reference pulled above the rail and RDY latched, as in review M1): its
* comparator always reads "below the knee", so only the backstop can turn its feet on.
* Currents through VM and VMB (the reference is fed beside them).
* knee_v: VSTORE where the clamp first draws 10 uA on the way up; release_v: where it falls back
* under 10 uA on the way down; bk_trip_v, bk_release_v: the same for XBACK.
* vstore_1m5_v: VSTORE where the clamp's current reaches 1.5 mA on the way up (M3).
VS VS 0 PWL(0 0 100u 1.2 200u 1.2 950u 1.95 1600u 1.3)
VM VS VSTORE 0
VMB VS VSB 0
XREF VS 0 VREF VBP RDY nano_ref
XCLAMP VSTORE 0 VREF VBP RDY clamp
XBACK VSB 0 VSB VBP VSB clamp
.control
set num_threads=1
tran 20n 1600u 0 0.2u uic
let ic = i(VM)
let ib = i(VMB)
meas tran ictl avg ic from=180u to=200u
meas tran t135 when v(VS)=1.35 rise=1 from=200u
meas tran i135 find ic at=t135
meas tran t14 when v(VS)=1.4 rise=1 from=200u
meas tran i14 find ic at=t14
meas tran tknee when ic=10u rise=1 from=200u
* knee_m, not knee_v: meas prints its own line, and a mismatch statistic needs one knee_v a run
meas tran knee_m find v(VS) at=tknee
let knee_v = knee_m
let vk2 = knee_v + 0.2
meas tran tk2 when v(VS)=$&vk2 rise=1 from=200u
meas tran ik2 find ic at=tk2
meas tran t1m5 when ic=1.5m rise=1 from=200u
meas tran vstore_1m5_v find v(VS) at=t1m5
meas tran trel when ic=10u fall=last from=950u
meas tran release_v find v(VS) at=trel
meas tran tbk when ib=10u rise=1 from=200u
meas tran bk_trip_v find v(VS) at=tbk
meas tran tbkr when ib=10u fall=last from=950u
meas tran bk_release_v find v(VS) at=tbkr
let ictl_na = ictl*1e9
let i_1v35_ua = i135*1e6
let i_1v4_ua = i14*1e6
let i_knee02_ma = ik2*1e3
let v1m5_above_knee_v = vstore_1m5_v - knee_v
echo "ictl_na = $&ictl_na"
echo "i_1v35_ua = $&i_1v35_ua"
echo "i_1v4_ua = $&i_1v4_ua"
echo "knee_v = $&knee_v"
echo "i_knee02_ma = $&i_knee02_ma"
echo "vstore_1m5_v = $&vstore_1m5_v"
echo "v1m5_above_knee_v = $&v1m5_above_knee_v"
echo "release_v = $&release_v"
echo "bk_trip_v = $&bk_trip_v"
echo "bk_release_v = $&bk_release_v"
write clamp_iv.raw v(VS) i(VM) i(VMB) v(xclamp.fga) v(xclamp.fgb) v(xclamp.out) v(xclamp.tap) v(xclamp.bk) v(xback.bk) v(xback.fga) v(vref) v(rdy)
.endc
.end
