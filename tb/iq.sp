melrect iq bench: quiescent current of nano_ref and pg_det at VSTORE = {vdd}
* VSTORE ramps 0 -> {vdd} in 100 us from a source and holds; iq_na is the source's mean current
* from 400 to 500 us, taken from the transient (never from .op). VRDY and friends are only the
* nets between the two blocks.
* At 1.2 V PG is high (the rising threshold is 1.10 V), so pg_det is in its high-side state.
VS vstore 0 pwl(0 0 100u {vdd})
X1 vstore 0 vref vbp rdy nano_ref
X2 vstore 0 vref vbp rdy pg pg_det
.control
set num_threads=1
tran 0.5u 500u uic
meas tran isrc avg i(VS) from=400u to=500u
let iq_na = -isrc*1e9
echo "iq_na = $&iq_na"
.endc
.end
