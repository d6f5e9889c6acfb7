* rfsrc: floating differential 50 ohm source, as from a dipole antenna.
* Available power Pav = vpk^2 / (8 * 50 ohm), so vpk = sqrt(0.4 W*ohm * 10^(pdbm/10)) in volts.
* The source floats: only a 1 Gohm leak ties its N side to GND, so the bridge alone sets the DC
* levels of the legs. It starts at 0 V (sine with zero phase), as a cold start.
.subckt rfsrc P N pdbm=-5 freq=915e6
VS s N sin(0 {sqrt(0.4*10**(pdbm/10))} {freq} 0 0 0)
RS s P 50
RLEAK N 0 1g
.ends rfsrc

