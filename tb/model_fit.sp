* model_fit: the Verilog-A model's own transistor runs, the harvest (no rows; `make model-fit` runs
* it and tb/model_fit_dc.sp at each corner, then python/melrect/fit_model.py fits
* model/melrect_CORNER.inc to what they write).
* rect_core behind the board match and the floating source (rfenv), VSTORE forced by an ideal
* source: 0 -> VLO in 0.2 us, held at VLO to TSET (the core's bias settles with the RF on), then
* up to VHI over TRAMP; one run a power (alterparam), model_fit_hK.raw. An I-V at each power,
* forced, not at the model bench's 20 kohm, and at powers that are not the model bench's
* (-13 to +5 dBm in 3.6 dB steps).
* Rising only: a falling VSTORE couples VBN below GND, where at low power the crest detector's few
* nA leave it for microseconds (a scratch staircase 1.5 -> 0.3 V at -12 dBm read ~0 A from 0.9 V
* down, VBN -0.35 V), a history that the model bench never makes.
* Ramp rates: the core's bias follows VSTORE with a lag that grows as the power falls (at -12 dBm
* VBN took ~5 us to settle after the RF's turn-on in the model bench, tt). At 0.5 V/us the -13 dBm
* run read 15.8 uA at 0.5 V and the model so fitted gave 0.534 V at -12 dBm into 20 kohm against
* 0.584 V at transistor level (docs/failures.md, entry 71): the two lowest powers ramp at 0.12 and
* 0.2 V/us over their useful range only (under their open-circuit voltage), after 2 and 1.5 us.
* The two highest start at 0.3 V (their operating points are at the clamp; 0.1 to 0.3 V is
* extrapolated by the law). Cost at tt: about 22 s a simulated us.
* The deep n-well's p-well capacitance (0.5 pF, spice/melrect.spice) is on NB as in the top.
.include tb/lib/rfenv.spice
.include spice/match.spice
.param pdbm=-13 vlo=0.1 tset=0.7u vhi=1.7 tramp=3.2u
.param vpk={sqrt(0.4*10**(pdbm/10))}
VENV env 0 {vpk}
XSRC sp sn env rfenv
XMATCH sp sn rfp rfn match
XCORE rfp rfn vst 0 nb pb rect_core
CDPW nb vst 0.5p
VF vf 0 PWL(0 0 0.2u {vlo} {tset} {vlo} {tset+tramp} {vhi})
VM vf vst 0
.control
set num_threads=1
* -13 dBm: 0.25 V to 2.0 us, then to 0.8 V at 0.120 V/us
alterparam pdbm = -13
alterparam vlo = 0.25
alterparam tset = 2.0u
alterparam vhi = 0.8
alterparam tramp = 4.6u
reset
save i(VM) v(vst)
tran 20p 6.6u 0 55p uic
write model_fit_h0.raw i(VM) v(vst)
echo "harvest_pdbm_0 = -13"
* -9.4 dBm: 0.35 V to 1.5 us, then to 1.15 V at 0.200 V/us
alterparam pdbm = -9.4
alterparam vlo = 0.35
alterparam tset = 1.5u
alterparam vhi = 1.15
alterparam tramp = 4.0u
reset
save i(VM) v(vst)
tran 20p 5.5u 0 55p uic
write model_fit_h1.raw i(VM) v(vst)
echo "harvest_pdbm_1 = -9.4"
* -5.8 dBm: 0.1 V to 0.7 us, then to 1.7 V at 0.500 V/us
alterparam pdbm = -5.8
alterparam vlo = 0.1
alterparam tset = 0.7u
alterparam vhi = 1.7
alterparam tramp = 3.2u
reset
save i(VM) v(vst)
tran 20p 3.9u 0 55p uic
write model_fit_h2.raw i(VM) v(vst)
echo "harvest_pdbm_2 = -5.8"
* -2.2 dBm: 0.1 V to 0.7 us, then to 1.7 V at 0.500 V/us
alterparam pdbm = -2.2
alterparam vlo = 0.1
alterparam tset = 0.7u
alterparam vhi = 1.7
alterparam tramp = 3.2u
reset
save i(VM) v(vst)
tran 20p 3.9u 0 55p uic
write model_fit_h3.raw i(VM) v(vst)
echo "harvest_pdbm_3 = -2.2"
* 1.4 dBm: 0.3 V to 0.6 us, then to 1.7 V at 0.500 V/us
alterparam pdbm = 1.4
alterparam vlo = 0.3
alterparam tset = 0.6u
alterparam vhi = 1.7
alterparam tramp = 2.8u
reset
save i(VM) v(vst)
tran 20p 3.4u 0 55p uic
write model_fit_h4.raw i(VM) v(vst)
echo "harvest_pdbm_4 = 1.4"
* 5 dBm: 0.3 V to 0.6 us, then to 1.7 V at 0.500 V/us
alterparam pdbm = 5
alterparam vlo = 0.3
alterparam tset = 0.6u
alterparam vhi = 1.7
alterparam tramp = 2.8u
reset
save i(VM) v(vst)
tran 20p 3.4u 0 55p uic
write model_fit_h5.raw i(VM) v(vst)
echo "harvest_pdbm_5 = 5"
.endc
.end
