* clamp_iv: clamp I-V with the reference running (review F3)
* VSTORE from an ideal source: 0 -> 1.2 V in 100 us, held to 200 us so the reference settles
* (RDY high, foot off), then swept 1.2 -> 2.0 V at 1 V/ms, slow against the control's
* microsecond lag (tap RC, comparator slew), so the sweep is quasi-static.
* The clamp's current is taken through VM (the reference is fed beside it).
* knee_v: VSTORE where the clamp first draws 10 uA on the sweep up.
VS VS 0 PWL(0 0 100u 1.2 200u 1.2 1000u 2.0)
VM VS VSTORE 0
XREF VS 0 VREF VBP RDY nano_ref
XCLAMP VSTORE 0 VREF VBP RDY clamp
.control
set num_threads=1
tran 20n 1000u 0 0.2u uic
let ic = i(VM)
meas tran ictl avg ic from=180u to=200u
meas tran t14 when v(VSTORE)=1.4 rise=1 from=200u
meas tran i14 find ic at=t14
meas tran tknee when ic=10u rise=1 from=200u
meas tran knee_v find v(VSTORE) at=tknee
let vk2 = knee_v + 0.2
meas tran tk2 when v(VSTORE)=$&vk2 rise=1 from=200u
meas tran ik2 find ic at=tk2
let ictl_na = ictl*1e9
let i_1v4_ua = i14*1e6
let i_knee02_ma = ik2*1e3
echo "ictl_na = $&ictl_na"
echo "i_1v4_ua = $&i_1v4_ua"
echo "knee_v = $&knee_v"
echo "i_knee02_ma = $&i_knee02_ma"
write clamp_iv.raw v(VSTORE) i(VM) v(xclamp.fg) v(xclamp.out) v(xclamp.tap) v(vref) v(rdy)
.endc
.end
