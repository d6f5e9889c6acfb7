* match: the application circuit's lumped differential L-match (on the board, outside the drawn
* core): series inductors, Q = 30 at 915 MHz (R = 2 pi f L / 30 in series), and one shunt
* capacitor across the chip's RF pins. Ideal parts: it is the board, not the chip.
*
* Tuned once at tt (design review F8): L-match from 50 ohm to Rt = 3 kohm, Q = sqrt(Rt/50 - 1) =
* 7.68, L = Q*50/w = 66.8 nH in all (33.4 nH a leg), C = 0.6 * Q/(w Rt) = 0.267 pF (the other 40 %
* of the shunt capacitance is the core's own input capacitance). Rt and the 0.6 were chosen from
* a sweep of Rt over 1.5, 2.2 and 3 kohm and of the shunt share over 0.5 to 0.7 at tt, judged on
* -5 dBm into 2 kohm (PCE), -12 dBm into 20 kohm (VSTORE) and -5 dBm into 35 kohm (the MCU's
* 40 uA at 1.4 V): 3 kohm is the only tuning that gives all three (docs/datasheet.md, match table).
.subckt match IP IN OP ON
L1 IP m1 33.4n
R1 m1 OP 6.40
L2 IN m2 33.4n
R2 m2 ON 6.40
CM OP ON 0.267p
.ends match
