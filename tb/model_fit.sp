* model_fit: the Verilog-A model's own transistor runs, the harvest (no rows; `make model-fit` runs
* it and tb/model_fit_dc.sp at each corner, then python/melrect/fit_model.py fits
* model/melrect_CORNER.inc to what they write).
* rect_core behind the board match and the floating source (rfenv), VSTORE forced by an ideal
* source up a staircase of four levels at each power: 0 -> L1 in 0.2 us, held to T1 (the core's
* bias settles with the RF on), then each next level 0.1 us up and held 1.0 us; one run a power
* (alterparam), model_fit_hK.raw; the fitter reads the mean current over the last 0.25 us of each
* level. An I-V at each power, forced, not at the model bench's 20 kohm, at powers that are not
* the model bench's (-13 to +5 dBm in 3.6 dB steps), levels from 0.3 V to under each power's
* open-circuit voltage (the fitter keeps the levels that deliver current).
* Why levels and not a ramp (docs/failures.md, entry 71): the p gates' bias (1 Mohm, 0.4 pF)
* lags a ramp of VSTORE by 0.4 us x its slope, so at 0.5 V/us the bridge ran 0.2 V off its
* bias and read less current than when settled: the model so fitted gave 1.155 V at -6 dBm into
* 20 kohm against ~1.25 V at transistor level (tt). Rising only: a falling VSTORE couples VBN
* below GND, where at low power the crest detector's few nA (the crest-fed core of milestone 2;
* the resistor-set bias that replaced it gives 35 to 45 nA) left it for microseconds (a scratch
* staircase 1.5 -> 0.3 V at -12 dBm read ~0 A from 0.9 V down, VBN -0.35 V). The lowest powers
* hold their first level longer (VBN took ~5 us to settle at -12 dBm after the RF's turn-on).
* Cost at tt: about 22 s a simulated us, 29.1 us in all.
* The deep n-well's p-well capacitance (0.5 pF, spice/melrect.spice) is on NB as in the top.
.include tb/lib/rfenv.spice
.include spice/match.spice
.param pdbm=-13 l1=0.3 l2=0.45 l3=0.55 l4=0.65 t1=3u
.param vpk={sqrt(0.4*10**(pdbm/10))}
VENV env 0 {vpk}
XSRC sp sn env rfenv
XMATCH sp sn rfp rfn match
XCORE rfp rfn vst 0 nb pb rect_core
CDPW nb vst 0.5p
VF vf 0 PWL(0 0 0.2u {l1} {t1} {l1} {t1+0.1u} {l2} {t1+1.1u} {l2} {t1+1.2u} {l3} {t1+2.2u} {l3} {t1+2.3u} {l4})
VM vf vst 0
.control
set num_threads=1
* -13 dBm: levels 0.3, 0.45, 0.55, 0.65 V, the first to 3.0 us
alterparam pdbm = -13
alterparam l1 = 0.3
alterparam l2 = 0.45
alterparam l3 = 0.55
alterparam l4 = 0.65
alterparam t1 = 3.0u
reset
save i(VM) v(vst)
tran 20p 6.3u 0 55p uic
write model_fit_h0.raw i(VM) v(vst)
echo "harvest_pdbm_0 = -13"
* -9.4 dBm: levels 0.4, 0.6, 0.8, 0.95 V, the first to 1.5 us
alterparam pdbm = -9.4
alterparam l1 = 0.4
alterparam l2 = 0.6
alterparam l3 = 0.8
alterparam l4 = 0.95
alterparam t1 = 1.5u
reset
save i(VM) v(vst)
tran 20p 4.8u 0 55p uic
write model_fit_h1.raw i(VM) v(vst)
echo "harvest_pdbm_1 = -9.4"
* -5.8 dBm: levels 0.5, 0.8, 1.1, 1.3 V, the first to 1.2 us
alterparam pdbm = -5.8
alterparam l1 = 0.5
alterparam l2 = 0.8
alterparam l3 = 1.1
alterparam l4 = 1.3
alterparam t1 = 1.2u
reset
save i(VM) v(vst)
tran 20p 4.5u 0 55p uic
write model_fit_h2.raw i(VM) v(vst)
echo "harvest_pdbm_2 = -5.8"
* -2.2 dBm: levels 0.6, 1.0, 1.35, 1.6 V, the first to 1.2 us
alterparam pdbm = -2.2
alterparam l1 = 0.6
alterparam l2 = 1.0
alterparam l3 = 1.35
alterparam l4 = 1.6
alterparam t1 = 1.2u
reset
save i(VM) v(vst)
tran 20p 4.5u 0 55p uic
write model_fit_h3.raw i(VM) v(vst)
echo "harvest_pdbm_3 = -2.2"
* 1.4 dBm: levels 0.6, 1.0, 1.4, 1.65 V, the first to 1.2 us
alterparam pdbm = 1.4
alterparam l1 = 0.6
alterparam l2 = 1.0
alterparam l3 = 1.4
alterparam l4 = 1.65
alterparam t1 = 1.2u
reset
save i(VM) v(vst)
tran 20p 4.5u 0 55p uic
write model_fit_h4.raw i(VM) v(vst)
echo "harvest_pdbm_4 = 1.4"
* 5 dBm: levels 0.6, 1.0, 1.4, 1.65 V, the first to 1.2 us
alterparam pdbm = 5
alterparam l1 = 0.6
alterparam l2 = 1.0
alterparam l3 = 1.4
alterparam l4 = 1.65
alterparam t1 = 1.2u
reset
save i(VM) v(vst)
tran 20p 4.5u 0 55p uic
write model_fit_h5.raw i(VM) v(vst)
echo "harvest_pdbm_5 = 5"
.endc
.end
