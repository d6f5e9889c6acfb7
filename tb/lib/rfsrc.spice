* rfsrc: floating differential 50 ohm source, as from a dipole antenna.
* Available power Pav = vpk^2 / (8 * 50 ohm), so vpk = sqrt(0.4 W*ohm * 10^(pdbm/10)) in volts.
* The source floats: only a 1 Gohm leak ties its N side to GND, so the bridge alone sets the DC
* levels of the legs. It starts at 0 V (sine with zero phase), as a cold start.
.subckt rfsrc P N pdbm=-5 freq=915e6
VS s N sin(0 {sqrt(0.4*10**(pdbm/10))} {freq} 0 0 0)
RS s P 50
RLEAK N 0 1g
.ends rfsrc

* rfsrc_steps: the same floating source with its available power in steps: off until t1, p1 dBm
* from t1 to t2, p2 dBm from t2 to t3, off after t3; each step a 2 ns edge of the amplitude.
* For benches with a settled part before the RF (held starts): while the amplitude is zero the RF
* sets no time step.
.subckt rfsrc_steps P N p1=-5 p2=5 t1=0 t2=1u t3=2u freq=915e6
VENV env 0 PWL(0 0 {t1} 0 {t1+2n} {sqrt(0.4*10**(p1/10))} {t2} {sqrt(0.4*10**(p1/10))}
+ {t2+2n} {sqrt(0.4*10**(p2/10))} {t3} {sqrt(0.4*10**(p2/10))} {t3+2n} 0)
BS s N V = v(env) * sin(6.283185307179586 * {freq} * (time - {t1}))
RS s P 50
RLEAK N 0 1g
.ends rfsrc_steps
