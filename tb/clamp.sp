* melrect clamp bench: +5 dBm available power into 1 Mohm and 20 pF, worst of two phases (rows
* vstore_clamp, bulk_bias_clamp; own rows clamp_vdiff, clamp_gate_stress, F9; design review M2, M3).
*  1. Cold start (clamp.raw): +5 dBm from 0 V for 4 us, max step 20 ps. It judges the start-up
*     stack: the clamp's foot is on until the reference's RDY.
*  2. Held start (clamp_held.raw): the chip settled at -5 dBm with RDY high and the foot under
*     VREF control, then a 2 ns step of the source to +5 dBm, then 2 us. Settling at -5 dBm from
*     the RF alone would cost 2 min per us at a 27 ps step for the ~12 us (tt) to ~31 us (ss_cold)
*     that RDY takes after VSTORE passes 0.9 V, so:
*     - t = 0: the operating point with VSTORE held at VHOLD = 1.40 V through 10 ohm (BHOLD, a
*       conductance from VGH) and the RF off: the reference running and RDY high, the state that
*       the earlier 50 us hold with the RF off (from 0 V, max step 2 ns) settled towards; that hold
*       still left the clamp's loop settling at the RF's turn-on (docs/failures.md, entry 137).
*       VHOLD 1.40 V: near the -5 dBm level with the foot off (VSTORE 1.368 / 1.449 / 1.386 V at
*       ss_cold / tt / ff_hot just before the step, CI run of commit 611dcbd), so the RF's
*       turn-on lifts VSTORE too slowly for the slope detector (no kick at any corner), and under
*       the comparator's release point (1.46 V), so the comparator, which starts "above" while
*       VREF is low, lets the foot go once VREF settles (a hold at 1.5 V kept it latched on
*       through its hysteresis). The first hold, 1.25 V, lifted VSTORE about 1.7 mV/ns at the
*       turn-on into 60 pF: a kick at ss_cold (and at tt in one run), so the step met the foot on
*       in its 7 us stretch, not the case of review M3. With 1.40 V the foot was off at the step
*       at tt, ss_cold and ff_hot (docs/failures.md, entry 50).
*     - TREL = 40 ns: the envelope has risen to -5 dBm over the 20 ns before TREL and the hold's
*       conductance goes to 0 over the 20 ns after it. TREL to TSTEP = TREL + 3 us at -5 dBm,
*       every step at most 55 ps (the chain's step: the run's max step), while the core's gate
*       bias (VBN, VBP, 1 Mohm feeds) and VSTORE settle; the VREF-controlled clamp may trip near
*       its knee there (tt).
*     - TSTEP: 2 ns ramp of the envelope to +5 dBm; from 50 ns before it to the end a
*       truncation-error guard (tb/lib/rfenv.spice, stepguard) holds every step under 20 ps
*       (19.3 ps max, 17.2 ps median at ss_cold), the cold start's accuracy. 2 us after it: the
*       peak comes within 30 ns of the step; at ss_cold stack B joins about 1 us after it and
*       VSTORE then drifts about 1 mV per 0.1 us over the last 400 periods (bulk_fwd_v's window).
* The hold's reasons above (the comparator's release, the kick) are the bang-bang clamp's; with the
* linear loop (review of milestone 2, R2) both feet were off before the step at every corner too
* (docs/failures.md, entry 69).
* Same source (rfenv, a B-source sine of zero phase: rfsrc with its amplitude on a node), match,
* chip and load in both phases; the phase is the parameter HELD (alterparam, reset).
* The post (python/melrect/pce.py --also) first checks the held start's case: the clamp's
* overrides off from 2.04 to 2.99 us (before the step at 3.04 us), the fast path's K2B and the
* backstop's BKB high, so that the step meets the core at -5 dBm with the linear loop alone; if
* not, it prints no figure and the rows have no value. A core that sleeps at the clamp's knee
* (review R1's aim; the bounded bias tried in milestone 3 did, with FGA at 0.64 V before the step,
* docs/failures.md, entry 97) has the loop holding a little current there, so the check is on the
* overrides, not on the feet; the case of a step that meets the feet off (review M3) is
* clamp_step's (a Norton step with the reference running and the foot off). Until milestone 3 the
* check was both feet's gates under 0.1 V. Then it prints every figure as the worst of both runs:
* vstore_max_v, vdiff_max_v, gate_stress_v over each whole run, bulk_fwd_v over each run's last
* 400 periods; rdy_falls over the held run (design review M9, row rdy_held).
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfenv.spice
.include tb/lib/loads.spice
.param held=0
.param vlo={sqrt(0.4*10**(-5/10))} vhi={sqrt(0.4*10**(5/10))}
.param trel=40n tstep={trel+3u} vhold=1.40
XSRC sp sn env rfenv
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r=1meg c=20p
* envelope (peak volts): cold start, vhi from 0 s; held start, off, -5 dBm at TREL (20 ns), +5 dBm
* at TSTEP (2 ns)
VENV1 env e1 DC {(1-held)*vhi}
VENV2 e1 0 PWL(0 0 {trel-20n} 0 {trel} {held*vlo} {tstep} {held*vlo} {tstep+2n} {held*vhi})
* hold of VSTORE (held start only): 0.1 S from VH until TREL, released over 20 ns; the held
* run starts from the operating point under it
VH vh 0 DC {vhold}
VGH gh 0 PWL(0 {held*0.1} {trel} {held*0.1} {trel+20n} 0)
BHOLD 0 vstore I = (v(vh) - v(vstore)) * v(gh)
* step guard (held start only): under 20 ps from 50 ns before the step (the run's max step, 55 ps,
* holds the -5 dBm part)
VG2 g2 0 PWL(0 0 {tstep-50n} 0 {tstep-45n} {held})
XG2 g2 stepguard freq=7.2e9
.control
set num_threads=1
save v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1)
tran 20p 4u 0 20p uic
write clamp.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1)
alterparam held=1
reset
save v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.rdy) v(xdut.vref) v(xdut.xclamp.fga) v(xdut.xclamp.fgb) v(xdut.xclamp.k2b) v(xdut.xclamp.bkb) v(xdut.xclamp.out) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
* TSTEP + 2 us = 5.04 us (numbers: .control does not read .param); no uic: the held run starts
* from the operating point
tran 20p 5.04u 0 55p
write clamp_held.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.rdy) v(xdut.vref) v(xdut.xclamp.fga) v(xdut.xclamp.fgb) v(xdut.xclamp.k2b) v(xdut.xclamp.bkb) v(xdut.xclamp.out) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
.endc
.end
