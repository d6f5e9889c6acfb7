* match: the application circuit's lumped differential L-match (on the board, outside the drawn
* core): series inductors, Q = 30 at 915 MHz (R = 2 pi f L / 30 in series), and one shunt
* capacitor across the chip's RF pins. Ideal parts: it is the board, not the chip.
*
* Tuned once at tt (design review F8): L-match from 50 ohm to Rt = 4.5 kohm, Q = sqrt(Rt/50 - 1)
* = 9.43, L = Q*50/w = 82.0 nH in all (41.0 nH a leg), C = 0.55 * Q/(w Rt) = 0.201 pF (the other
* 45 % of the shunt capacitance is the core's own input capacitance).
* Chosen from the tuning sweep (docs/match_sweep.md, python/melrect/match_sweep.py) and from
* scratch runs of rect_core with the MCU's 40 uA at -5 dBm: the plan's 1 to 3 kohm range left
* VSTORE at 1.34 V under the MCU (3 kohm), short of the chain's 1.40 V; 4.5 kohm gives 1.47 V
* there while PCE at -5 dBm into 2 kohm stays 42 to 48 % and VSTORE at -12 dBm 0.57 to 0.63 V over
* the corners (docs/failures.md, entries 4 and 6b).
* Retuned to the drawn core: its extraction adds input capacitance (wells, plates, tracks), so
* the board's share is smaller. CM swept on the extracted core (pce bench at tt, commit 2b5948a,
* scratch copies of its run deck): 0.125 / 0.140 / 0.150 / 0.165 / 0.180 / 0.190 pF gave PCE
* 44.7 / 47.2 / 47.8 / 46.9 / 44.4 / 41.8 % (0.201 pF: 38.5 %). CM = 0.150 pF.
.subckt match IP IN OP ON
L1 IP m1 41.0n
R1 m1 OP 7.86
L2 IN m2 41.0n
R2 m2 ON 7.86
CM OP ON 0.150p
.ends match
