* melrect sleep bench: the MCU asleep at -5 dBm (review of milestone 2, R1; own rows sleep_min,
* sleep_level, sleep_rdy_held, sleep_gate_stress). The whole top behind the board match with only
* 1 Mohm and 20 pF on VSTORE: the rail must reach its clamp and stay there, whatever the history.
* Held start, as the clamp bench's (tb/clamp.sp, held phase), from the operating point:
*   - t = 0: the operating point with VSTORE held at 1.40 V through 10 ohm (BHOLD, a conductance
*     from VGH) and the RF off: the reference running and RDY high, the state that the earlier
*     50 us hold with the RF off settled towards (docs/failures.md, entry 137).
*   - TREL = 40 ns: the envelope has risen to -5 dBm over 20 ns, the hold still on: the RF runs
*     under the hold for 3 us (the history of entry 61 that made the crest-fed bias run away), the
*     core's gate bias settling at the hold's 1.40 V.
*   - TFREE = TREL + 3 us: the hold's conductance goes to 0 over 20 ns; then 15 us into only
*     1 Mohm and 20 pF (and the chip's own 40 pF store): VSTORE climbs to the clamp's knee.
*   Every step at most 55 ps (the chain's step), from the start.
* Post (python/melrect/sleep.py): sleep_min_v, the lowest VSTORE from 2 us after TFREE;
* sleep_level_v, VSTORE's mean over the last 2 us; rdy_falls after RDY's first rise (whole run);
* gate_stress_v over the whole run, bridge and BBCC.
* Cost: about 18 us at 55 ps of the whole chip: 22.6 min at tt beside seven other runs (`signoff
* sim ... sleep --corner tt` on a copy of commit 9fbe5e1 with this start; docs/failures.md, entry
* 137).
* reltol: the project's 1e-3. At 1e-3 the capacitively driven gate nodes carry a residual that
* settles as a false bias offset at ff_hot and reads the light-load level low (a scratch proxy of
* this bench at ff_hot: 1.416 V at 1e-3, 1.449 V at 1e-4; docs/failures.md, entries 101 and 105),
* so this bench's ff_hot figures are pessimistic by some 0.03 V. 1e-4 was tried in the CI
* rehearsal of commit 4a4bead and doubled the bench's cost (47 and 53 min at tt and ss_cold, and
* ff_hot not done in its 60 min time-out), which the CI's 120 minutes cannot hold (entry 129).
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfenv.spice
.include tb/lib/loads.spice
.param vlo={sqrt(0.4*10**(-5/10))}
.param trel=40n tfree={trel+3u} vhold=1.40
XSRC sp sn env rfenv
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r=1meg c=20p
* envelope (peak volts): off, then -5 dBm from TREL (20 ns ramp)
VENV env 0 PWL(0 0 {trel-20n} 0 {trel} {vlo})
* hold of VSTORE: 0.1 S from VHOLD until TFREE, released over 20 ns; the run starts from the
* operating point under the hold
VH vh 0 DC {vhold}
VGH gh 0 PWL(0 0.1 {tfree} 0.1 {tfree+20n} 0)
BHOLD 0 vstore I = (v(vh) - v(vstore)) * v(gh)
* KLU, as the chain and the model bench; taken here together with the start from the operating
* point and not measured apart from it (docs/failures.md, entry 137)
.option klu
.control
set num_threads=1
save v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.rdy) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
* TFREE + 15 us = 18.04 us (numbers: .control does not read .param); no uic: the run starts
* from the operating point
tran 20p 18.04u 0 55p
write sleep.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.rdy) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
.endc
.end
