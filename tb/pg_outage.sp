* pg_outage: a fast outage of VSTORE to 0 V, then its return (invariant 2; pg_response's ramp)
* Four copies of the top's clamp, nano_ref and pg_det (wired as spice/melrect.spice wires them),
* each on VSTORE from its own source through 10 ohm, PG into the MCU's input (the two devices of a
* sky130_fd_sc_hd__inv_1 on VSTORE) and 1 pF. Each VSTORE rises to 1.3 V in 10 us, so PG goes high
* and RDY is latched; at 200 us VSTORE falls to 0 V (in 1 us, copy 4 in 5 us) and stays there:
*   copy 1: 100 us at 0 V, then pg_response's ramp (0 to 1.4 V in 100 us) and 1.4 V to the end;
*   copy 2: 1 ms at 0 V, then the same ramp and 1.4 V to the end;
*   copy 3: 100 us at 0 V, then back to 0.95 V in 1 us (under the lowest rising threshold the
*           specification allows, 0.98 V) and held there to the end: PG must stay low;
*   copy 4: a fall of 5 us, 100 us at 0 V, then the ramp and 1.4 V to the end.
* The run ends at 1.501 ms (200 us after copy 2's ramp).
* The post (python/melrect/outage.py) prints, from pg_outage.raw:
*   vstore_at_rise_v: the lowest VSTORE at PG's first rise after the return, over copies 1, 2, 4
*     (PG already high when VSTORE passes 0.9 V counts as a rise at 0.9 V);
*   vref_err_v: the largest abs(VREF at the end of a copy's ramp - VREF at 199 us, settled before
*     the outage), over copies 1, 2, 4 (VSTORE is 1.4 V and 1.3 V there: 3.5 mV of VREF apart);
*   pg_return_rises: PG's rises in copy 3 after its return to 0.95 V;
*   isrc_end_ua: the largest mean current a copy draws from its source over the run's last 10 us
*     (the clamp's shunt, when the reference is wrong); and each copy's figures apart.

.subckt outcopy VST PG
XREF VST 0 VREF VBP RDY nano_ref
XPG  VST 0 VREF VBP RDY PG pg_det
XCL  VST 0 VREF VBP RDY clamp
* the MCU's input: sky130_fd_sc_hd__inv_1's two devices on VSTORE, and its pin's 1 pF
XIN YIN PG 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIP YIN PG VST VST sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CPG PG 0 1p
.ends outcopy

VS1 s1 0 PWL(0 0 10u 1.3 200u 1.3 201u 0 301u 0 401u 1.4 1501u 1.4)
VS2 s2 0 PWL(0 0 10u 1.3 200u 1.3 201u 0 1201u 0 1301u 1.4 1501u 1.4)
VS3 s3 0 PWL(0 0 10u 1.3 200u 1.3 201u 0 301u 0 302u 0.95 1501u 0.95)
VS4 s4 0 PWL(0 0 10u 1.3 200u 1.3 205u 0 305u 0 405u 1.4 1501u 1.4)
RS1 s1 v1 10
RS2 s2 v2 10
RS3 s3 v3 10
RS4 s4 v4 10
X1 v1 pg1 outcopy
X2 v2 pg2 outcopy
X3 v3 pg3 outcopy
X4 v4 pg4 outcopy

* KLU (review R5's lever): at tt, 70 C, vstore_at_rise_v 1.2316 V and vref_err_v 5.88 mV against
* 1.2314 V and 5.93 mV with the default solver in the CI rehearsal of commit db9523f (entry 137)
.option klu
.control
set num_threads=1
save v(v1) v(v2) v(v3) v(v4) v(pg1) v(pg2) v(pg3) v(pg4) v(x1.vref) v(x2.vref) v(x4.vref)
+ v(x1.rdy) v(x2.rdy) v(x3.rdy) v(x4.rdy) i(vs1) i(vs2) i(vs3) i(vs4)
tran 20n 1501u 0 200n uic
write pg_outage.raw v(v1) v(v2) v(v3) v(v4) v(pg1) v(pg2) v(pg3) v(pg4) v(x1.vref) v(x2.vref) v(x4.vref) v(x1.rdy) v(x2.rdy) v(x3.rdy) v(x4.rdy) i(vs1) i(vs2) i(vs3) i(vs4)
.endc
.end
