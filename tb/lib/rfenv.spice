* rfenv: the floating differential 50 ohm source of rfsrc.spice, its amplitude set by a node:
* v(ENV) is the peak open-circuit voltage, vpk = sqrt(0.4 W*ohm * 10^(pdbm/10)) volts (0.356 V at
* -5 dBm, 1.125 V at +5 dBm), so a bench can hold the RF off, turn it on and step it (clamp bench,
* held start, design review M3). With v(ENV) constant it is rfsrc: a sine of zero phase from 0 V.
.subckt rfenv P N ENV freq=915e6
BS s N V = v(ENV) * sin({2*pi*freq}*time)
RS s P 50
RLEAK N 0 1g
.ends rfenv

* stepguard: caps the transient's time step by its truncation error, not by breakpoints, where a
* bench needs small steps in a long run whose max step is left open (traps: ngspice cuts the step
* to a tenth after every breakpoint and restarts at first order, so a pulse guard with edges every
* 20 ps costs about four steps per 20 ps). While v(G) = 1, two 1 pF dummies driven in quadrature
* at freq keep every step under 0.138 / freq (reltol 1e-3, trtol 7, measured: 15.7 ps max and
* 14.1 ps median at 8.8 GHz); in the clamp bench 7.2 GHz gave 19.35 ps at most (17.2 ps median)
* and 2.5 GHz 56 ps (49.5 ps). The cap scales with reltol^(1/3). v(G) = 0: no effect. The
* dummies are tied to nothing else.
.subckt stepguard G freq=7.2e9
B1 q1 0 V = v(G) * sin({2*pi*freq}*time)
C1 q1 0 1p
B2 q2 0 V = v(G) * cos({2*pi*freq}*time)
C2 q2 0 1p
.ends stepguard
