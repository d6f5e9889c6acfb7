* model_fit_dc: the Verilog-A model's own transistor runs without RF (no rows; `make model-fit`
* runs it with tb/model_fit.sp at each corner). Ideal VSTORE sources, each with its own copy:
*   S1  nano_ref + clamp + pg_det: 0 -> 1.2 V in 100 us (RDY's delay, as the vref bench), held to
*       200 us (quiescent current), then 1.2 -> 1.75 V at 0.1 V/ms: the clamp's I-V after RDY,
*       slow for its loop's integrator. At clamp_iv's 1 V/ms the loop lags: 0.75 mA at 1.550 V,
*       and the model so fitted held 1.552 V at +5 dBm into 20 kohm where the transistors held
*       1.520 V (tt; docs/failures.md, entry 73). Current through VM1 (clamp) and VQ1 (reference
*       and detector).
*   S2  the clamp alone with RDY low (VREF at GND, VBP at VSTORE: the reference not running):
*       0 -> 1.95 V in 1.6 ms: the start-up stacks' I-V. Current through VM2.
*   S3  nano_ref + pg_det: 0 -> 0.8 V in 10 us, 0.8 -> 1.5 -> 0.6 V at 0.1 V/ms (as pg_threshold):
*       PG's rising and falling thresholds.
*   S4  nano_ref + pg_det: 0 -> 1.4 V in 100 us (as pg_ramp): PG's delay.
*   S5  nano_ref alone: 0 -> 1.0 V at 0.1 V/ms: the reference's minimum (VSTORE at RDY's rise).
* One transient of 16 ms at steps <= 1 us (PG's thresholds at 0.1 mV, RDY's delay to 1 us).
VS1 s1 0 PWL(0 0 100u 1.2 200u 1.2 5.7m 1.75 16.01m 1.75)
VM1 s1 v1 0
VQ1 s1 q1 0
XR1 q1 0 vr1 vb1 rdy1 nano_ref
XC1 v1 0 vr1 vb1 rdy1 clamp
XP1 q1 0 vr1 vb1 rdy1 pg1 pg_det
CP1 pg1 0 50f
VS2 s2 0 PWL(0 0 1.6m 1.95)
VM2 s2 v2 0
XC2 v2 0 0 v2 0 clamp
VS3 s3 0 PWL(0 0 10u 0.8 7.01m 1.5 16.01m 0.6)
XR3 s3 0 vr3 vb3 rdy3 nano_ref
XP3 s3 0 vr3 vb3 rdy3 pg3 pg_det
CP3 pg3 0 50f
VS4 s4 0 PWL(0 0 100u 1.4)
XR4 s4 0 vr4 vb4 rdy4 nano_ref
XP4 s4 0 vr4 vb4 rdy4 pg4 pg_det
CP4 pg4 0 50f
VS5 s5 0 PWL(0 0 10m 1.0)
XR5 s5 0 vr5 vb5 rdy5 nano_ref
.control
set num_threads=1
save i(VM1) i(VQ1) i(VM2) v(s1) v(s2) v(s3) v(s4) v(s5) v(rdy1) v(rdy4) v(rdy5) v(pg3) v(pg4)
tran 1u 16.01m 0 1u uic
write model_fit_dc.raw i(VM1) i(VQ1) i(VM2) v(s1) v(s2) v(s3) v(s4) v(s5) v(rdy1) v(rdy4) v(rdy5) v(pg3) v(pg4)
.endc
.end
