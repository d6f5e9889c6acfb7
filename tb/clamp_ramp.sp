* clamp_ramp: review M1 and M9 -- charge ramps and a dip with the reference running
* Eight copies of nano_ref + clamp, each on its own VSTORE net (V1..V8) with 540 pF and 1 Mohm.
* Bring-up: a Thevenin source (0 -> 1.44 V in 2 us behind 10 kohm, through a switch) lifts each
* VSTORE, the reference starts and RDY rises; VSTORE then sits near 1.43 V, under the knee.
* At T0 = 60 us the switch opens and:
*   copies 1..7: a Norton current S x 540 pF steps on (2 ns edge): S = 0.05, 0.1, 0.2, 0.3, 0.5,
*     0.7, 1 mV/ns (27 to 540 uA), for 15 us;
*   copy 8: VSTORE is pulled to 0.5 V (100 ohm) for 2 us, below the reference's minimum with RDY
*     latched, then released into a Norton of 0.5 mV/ns (270 uA).
* Prints vstore_max_v (largest VSTORE from T0 on, over all copies), vmax_<copy> for each,
* rdy_falls (falls of RDY after its first rise while VSTORE is above 1.0 V, summed over the
* copies; RDY is high above VSTORE/2), rdy_low_at_t0 (copies whose RDY was not high at T0: the
* bring-up is too short if not 0), and vmin_slow_v (lowest VSTORE of the 0.05 mV/ns copy after
* it first passed 1.45 V: how far the control lets a small harvest fall under the knee).
.param T0=60u
.model swb sw vt=0.5 vh=0.1 ron=10k roff=1e12
.model swd sw vt=0.5 vh=0.1 ron=100 roff=1e12

.subckt rampcopy VST RDY inor=27u
XREF VST 0 VREF VBP RDY nano_ref
XCL VST 0 VREF VBP RDY clamp
CL VST 0 540p
RL VST 0 1meg
VB B 0 PWL(0 0 2u 1.44)
SB B VST CB 0 swb
VCB CB 0 PWL(0 1 {T0} 1 {T0+1n} 0)
INOR 0 VST PWL(0 0 {T0} 0 {T0+2n} {inor})
.ends

.subckt dipcopy VST RDY inor=270u
XREF VST 0 VREF VBP RDY nano_ref
XCL VST 0 VREF VBP RDY clamp
CL VST 0 540p
RL VST 0 1meg
VB B 0 PWL(0 0 2u 1.44)
SB B VST CB 0 swb
VCB CB 0 PWL(0 1 {T0} 1 {T0+1n} 0)
VD D 0 0.5
SD D VST CD 0 swd
VCD CD 0 PWL(0 0 {T0} 0 {T0+1n} 1 {T0+2u} 1 {T0+2u+1n} 0)
INOR 0 VST PWL(0 0 {T0+2u} 0 {T0+2u+2n} {inor})
.ends

X1 V1 R1 rampcopy inor=27u
X2 V2 R2 rampcopy inor=54u
X3 V3 R3 rampcopy inor=108u
X4 V4 R4 rampcopy inor=162u
X5 V5 R5 rampcopy inor=270u
X6 V6 R6 rampcopy inor=378u
X7 V7 R7 rampcopy inor=540u
X8 V8 R8 dipcopy inor=270u
.control
set num_threads=1
tran 1n 75u 0 10n uic
let vstore_max_v = 0
let rdy_falls = 0
let rdy_low_at_t0 = 0
let n = length(time)
foreach k 1 2 3 4 5 6 7 8
  let vk = v(V$k)
  let rk = v(R$k)
  meas tran mk max vk from=60u to=75u
  meas tran rt0 find rk at=59.9u
  meas tran vt0 find vk at=59.9u
  echo "vmax_$k = $&mk"
  if mk > vstore_max_v
    let vstore_max_v = mk
  end
  if rt0 < 0.5*vt0
    let rdy_low_at_t0 = rdy_low_at_t0 + 1
  end
  let hi = rk gt 0.5*vk
  let h0 = hi[0,n-2]
  let h1 = hi[1,n-1]
  let v1 = vk[1,n-1]
  let fl = ((h0 - h1) gt 0.5) * (v1 gt 1.0)
  let rdy_falls = rdy_falls + mean(fl)*length(fl)
end
meas tran tslow when v(V1)=1.45 rise=1 from=60u
meas tran vmin_slow_v min v(V1) from=tslow to=75u
echo "vstore_max_v = $&vstore_max_v"
echo "rdy_falls = $&rdy_falls"
echo "rdy_low_at_t0 = $&rdy_low_at_t0"
echo "vmin_slow_v = $&vmin_slow_v"
write clamp_ramp.raw v(V1) v(V2) v(V3) v(V4) v(V5) v(V6) v(V7) v(V8) v(R1) v(R5) v(R8) v(x1.vref) v(x6.vref) v(x8.vref) v(x6.xcl.bk) v(x8.xcl.bk) v(x6.xcl.fgb) v(x8.xcl.fgb) v(x6.xcl.kb) v(x6.xcl.on) v(x6.xcl.tb) v(x6.xcl.bkb)
.endc
.end
