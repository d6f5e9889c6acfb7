* clamp_ramp: review M1 and M9 -- charge ramps and a dip with the reference running
* Nine copies of nano_ref + clamp, each on its own VSTORE net (V1..V9) with 540 pF and 1 Mohm.
* Bring-up: a Thevenin source (0 -> 1.44 V in 2 us behind 2 kohm, through a switch) lifts each
* VSTORE within a few us (the foot is on until RDY: ~1.25 to 1.32 V), the reference starts and
* RDY rises (28 us at tt, 43 us at ss_cold here). Each copy's stimulus is timed from its own RDY
* (RT: RDY high with VSTORE above 1 V, filtered by 2 us; TS by 16.4 us), so no corner or mismatch
* sample can start it before RDY, and the run needs no margin for the slowest one:
*   copies 1..7: 1.4 us after RDY the Thevenin switch opens and a Norton current S x 540 pF steps
*     on (edges of a few ns): S = 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1 mV/ns (27 to 540 uA), for
*     10 us, then off (the copy idles under the knee after that);
*   copy 8: 1.4 us after RDY the Thevenin switch opens and VSTORE is pulled to 0.5 V (100 ohm)
*     for 2 us (a latch, L, lets the dip happen once), below the reference's minimum with RDY
*     latched (nano_ref's brown-out resets RDY there), then released into a Norton of 0.5 mV/ns
*     (270 uA) held to the end: the foot holds VSTORE until RDY rises again, then lets go and the
*     clamp must catch the ramp on a reference that has just restarted.
*   copy 9: as the 0.5 mV/ns copy, with its VREF pulled to VSTORE while its Norton runs (below).
* The run ends at 65 us (about 3 to 4 minutes a corner; the max step, 20 ns, is needed: 100 ns
* read the 1 mV/ns copy 0.13 V low). RDY's return after the dip took 31 us at tt, ~10 us at
* ff_hot and more than 38 us at ss_cold, so the window holds the whole dip case only at ff_hot
* (dip_rdy_back says): it always judges the dip itself and the foot's hold while RDY is low; the
* release after RDY's return is the same as each copy's first release after RDY.
* Prints vstore_max_v (largest VSTORE over all copies, from 3 us on: before RDY the Thevenin holds
* VSTORE under 1.44 V), vmax_<copy> for each, ramps_run (copies 1..7 whose Norton started: 7 if
* every RDY rose), dip_rdy_back (1 if copy 8's RDY rose again before the end: the dip case is
* judged whole then), and vmin_slow_v (lowest VSTORE of the 0.05 mV/ns copy while its Norton
* runs, after its first 2 us: how far the control lets a small harvest fall under the knee).
* rdy_falls (review M9: falls of RDY after its first rise while VSTORE stays above 1.0 V, summed
* over copies 1 to 8) comes from the bench's post, python/melrect/pgstate.py --mode rdy, which
* fails if any copy's RDY never rose. Copy 9's RDY is not judged: its VREF is forced.
.model swb sw vt=0.5 vh=0.1 ron=2k roff=1e12
.model swd sw vt=0.5 vh=0.1 ron=100 roff=1e12

.subckt rampcopy VST RDY inor=27u
XREF VST 0 VREF VBP RDY nano_ref
XCL VST 0 VREF VBP RDY clamp
CL VST 0 540p
RL VST 0 1meg
VB B 0 PWL(0 0 2u 1.44)
SB B VST CB 0 swb
* RDY seen (RK), its filtered copies: RT crosses 0.5 V 1.4 us after RDY, TS 11.4 us after RDY
BRK RK 0 V = 0.5*(1 + tanh(200*(v(RDY) - 0.5*v(VST)))) * 0.5*(1 + tanh(200*(v(VST) - 1.0)))
RRT RK RT 1meg
CRT RT 0 2p
RTS RK TS 1meg
CTS TS 0 16.4p
BCB CB 0 V = 0.5*(1 - tanh(2000*(v(RT) - 0.5)))
BN 0 VST I = {inor} * 0.5*(1 + tanh(2000*(v(RT) - 0.5))) * 0.5*(1 - tanh(2000*(v(TS) - 0.5)))
.ends

.subckt dipcopy VST RDY inor=270u
XREF VST 0 VREF VBP RDY nano_ref
XCL VST 0 VREF VBP RDY clamp
CL VST 0 540p
RL VST 0 1meg
VB B 0 PWL(0 0 2u 1.44)
SB B VST CB 0 swb
BRK RK 0 V = 0.5*(1 + tanh(200*(v(RDY) - 0.5*v(VST)))) * 0.5*(1 + tanh(200*(v(VST) - 1.0)))
RRT RK RT 1meg
CRT RT 0 2p
* L: charged at 0.25 V/us once RT has crossed 0.5 V (and from then on by itself, L > 20 mV, since
* the dip resets RDY and so RT), stops at 0.6 V; the dip runs while L is under 0.5 V (2 us).
BGO GO 0 V = 1 - (1 - 0.5*(1 + tanh(2000*(v(RT) - 0.5)))) * (1 - 0.5*(1 + tanh(2000*(v(L) - 0.02))))
CLT L 0 1n
BL 0 L I = 0.25m * v(GO) * 0.5*(1 + tanh(2000*(0.6 - v(L))))
* the Thevenin stays off from the dip on (GO is latched by L)
BCB CB 0 V = 1 - v(GO)
BCD CD 0 V = v(GO) * 0.5*(1 + tanh(2000*(0.5 - v(L))))
VD D 0 0.5
SD D VST CD 0 swd
BN 0 VST I = {inor} * 0.5*(1 + tanh(2000*(v(L) - 0.5)))
.ends

* vrefcopy: the 0.5 mV/ns ramp copy with its VREF pulled to VSTORE (2 kohm switch) for as long as
* its Norton runs: the reference disturbed the way review M1 saw it (VREF driven up with VSTORE),
* so the comparator reads "below the knee" throughout and only the VREF-free backstop can hold
* VSTORE. Its RDY is not judged (its reference is broken on purpose): rdy_falls counts copies 1-8.
.subckt vrefcopy VST RDY inor=270u
XREF VST 0 VREF VBP RDY nano_ref
XCL VST 0 VREF VBP RDY clamp
CL VST 0 540p
RL VST 0 1meg
VB B 0 PWL(0 0 2u 1.44)
SB B VST CB 0 swb
BRK RK 0 V = 0.5*(1 + tanh(200*(v(RDY) - 0.5*v(VST)))) * 0.5*(1 + tanh(200*(v(VST) - 1.0)))
RRT RK RT 1meg
CRT RT 0 2p
RTS RK TS 1meg
CTS TS 0 16.4p
BCB CB 0 V = 0.5*(1 - tanh(2000*(v(RT) - 0.5)))
BCV CV 0 V = 0.5*(1 + tanh(2000*(v(RT) - 0.5))) * 0.5*(1 - tanh(2000*(v(TS) - 0.5)))
SV VST VREF CV 0 swb
BN 0 VST I = {inor} * 0.5*(1 + tanh(2000*(v(RT) - 0.5))) * 0.5*(1 - tanh(2000*(v(TS) - 0.5)))
.ends

X1 V1 R1 rampcopy inor=27u
X2 V2 R2 rampcopy inor=54u
X3 V3 R3 rampcopy inor=108u
X4 V4 R4 rampcopy inor=162u
X5 V5 R5 rampcopy inor=270u
X6 V6 R6 rampcopy inor=378u
X7 V7 R7 rampcopy inor=540u
X8 V8 R8 dipcopy inor=270u
X9 V9 R9 vrefcopy inor=270u
* KLU (review R5's lever): at tt the same vstore_max_v (1.82201 V) and rdy_falls (0) as the default
* solver, in 101 s against 115 s on a shared machine (docs/failures.md, entry 137)
.option klu
.control
set num_threads=1
tran 2n 65u 0 20n uic
let vstore_max_v = 0
let ramps_run = 0
foreach k 1 2 3 4 5 6 7 8 9
  let vk = v(V$k)
  meas tran mk max vk from=3u to=65u
  echo "vmax_$k = $&mk"
  if mk > vstore_max_v
    let vstore_max_v = mk
  end
end
meas tran rt1 find v(x1.rt) at=65u
if rt1 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran rt2 find v(x2.rt) at=65u
if rt2 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran rt3 find v(x3.rt) at=65u
if rt3 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran rt4 find v(x4.rt) at=65u
if rt4 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran rt5 find v(x5.rt) at=65u
if rt5 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran rt6 find v(x6.rt) at=65u
if rt6 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran rt7 find v(x7.rt) at=65u
if rt7 > 0.5
  let ramps_run = ramps_run + 1
end
meas tran r8end find v(R8) at=65u
meas tran v8end find v(V8) at=65u
let dip_rdy_back = 0
if r8end > 0.5*v8end
  let dip_rdy_back = 1
end
meas tran ton1 when v(x1.rt)=0.5 rise=1
let tw0 = ton1 + 2u
let tw1 = ton1 + 10u
meas tran vmin_slow_v min v(V1) from=$&tw0 to=$&tw1
echo "vstore_max_v = $&vstore_max_v"
echo "ramps_run = $&ramps_run"
echo "dip_rdy_back = $&dip_rdy_back"
echo "vmin_slow_v = $&vmin_slow_v"
write clamp_ramp.raw v(V1) v(V2) v(V3) v(V4) v(V5) v(V6) v(V7) v(V8) v(V9) v(R1) v(R2) v(R3) v(R4) v(R5) v(R6) v(R7) v(R8) v(x1.vref) v(x6.vref) v(x8.vref) v(x1.xcl.fga) v(x1.xcl.out) v(x1.xcl.tap) v(x8.l) v(x1.rt) v(x6.xcl.bk) v(x6.xcl.fgb) v(x6.xcl.kb) v(x6.xcl.fga) v(x6.xcl.bkb)
.endc
.end
