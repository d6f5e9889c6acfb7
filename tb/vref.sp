nano_ref vref bench: VREF, RDY timing, VBP unit current, supply current
* VSTORE ramps 0 -> 1.2 V in 100 us from a source and holds; nano_ref alone draws through VAM.
* XMU is the VBP unit device of the header of spice/nano_ref.spice, its drain held at 0.6 V
* (the |VDS| of the gm/ID tables); its current is kept out of iref_na.
* Prints: vref_v (VREF at 400 us), rdy_us (RDY high, from VSTORE passing 0.9 V, clipped at 0),
* rdy_at_us (RDY high, from the ramp's start), vstore_at_rdy_v, rdy_err_pct (VREF at RDY's rise
* against vref_v), vbp_unit_na, iref_na (mean 300 to 400 us).
VS vs 0 pwl(0 0 100u 1.2)
VAM vs vstore 0
X1 vstore 0 vref vbp rdy nano_ref
XMU du vbp vs vs sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMU du 0 pwl(0 0 100u 0.6)
.control
set num_threads=1
tran 0.2u 400u uic
meas tran vref_v find v(vref) at=400u
meas tran t09 when v(vstore)=0.9 rise=1
meas tran trdy when v(rdy)=0.6 rise=1
meas tran vref_rdy find v(vref) when v(rdy)=0.6 rise=1
meas tran vs_rdy find v(vstore) when v(rdy)=0.6 rise=1
meas tran iunit avg i(VMU) from=300u to=400u
meas tran iam avg i(VAM) from=300u to=400u
let rdy_us = (trdy - t09)*1e6
if rdy_us < 0
  let rdy_us = 0
end
let rdy_at_us = trdy*1e6
let rdy_err_pct = 100*(vref_rdy/vref_v - 1)
let vbp_unit_na = iunit*1e9
let iref_na = iam*1e9
echo "vref_v = $&vref_v"
echo "rdy_us = $&rdy_us"
echo "rdy_at_us = $&rdy_at_us"
echo "vstore_at_rdy_v = $&vs_rdy"
echo "rdy_err_pct = $&rdy_err_pct"
echo "vbp_unit_na = $&vbp_unit_na"
echo "iref_na = $&iref_na"
.endc
.end
