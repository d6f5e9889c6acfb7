* melrect chain bench: the whole chain from a cold start at -5 dBm (own rows chain_*; F1, F2, F5)
* Floating 50 ohm source -> board L-match -> whole top -> 500 pF board store, and the MCU model:
* idle until PG, then 2 mA bursts (2 ns edges, 10 ns) every 0.5 us, 40 uA mean, 40 mV a burst.
* From 0 V (uic, no .ic). VSTORE passes 0.9 V within a few us; RDY follows once VREF has settled
* (about 11 us after VSTORE passes 0.9 V at tt, vref_slope bench), then 4 us of bursts.
* Time step at most 55 ps (20 points a period: the 915 MHz path sets the run time, and the
* PCE bench's 27 ps step moved PCE by 0.8 % relative). The raw file keeps every time point (no
* interp: a 5 ns grid misses the gates' RF peaks) but only the nets the post reads: VSTORE, PG,
* and the core's legs, gates and wells, from which it prints gate_stress_v over the whole run
* (python/melrect/pgstate.py --stress, the same gate_stress as the clamp bench; M2).
* KLU (review R5's lever, measured before it was kept): the same deck with and without
* `.option klu` at tt on the extracted core printed the same figures to every digit (vstore_peak_v
* 1.4989 V, PG at 1.43905 V and 31.311 us, gate_stress_v 1.85139 V, run_end_us 41.288) in 40.3
* and 42.2 min, on a machine shared with other runs: a gain of a few per cent, within its noise
* (docs/failures.md, entry 70).
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/mcu.spice
XSRC sp sn rfsrc pdbm=-5
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
CSTORE vstore 0 500p
XMCU vstore pg 0 mcu
.option klu
.control
set num_threads=1
save v(vstore) v(pg) v(xdut.rdy) v(xdut.nb) v(xdut.pb) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1)
* The run ends 4 us after PG first passes 0.7 V (8 of the MCU's bursts: its first bursts and the
* rail's answer to them; review of milestone 2, R5: 10 us cost 6 us of the chain's ~1 min per
* simulated us at every corner), or at 80 us if PG never does: RDY, and so PG, comes later at
* ss_cold (about 31 us after a fast edge, against 18 us at tt, vref_fast bench), and a fixed
* length set for the slowest corner costs the others their difference (review M7).
stop when v(pg) > 0.7
tran 5n 80u 0 55p uic
let tlast = time[length(time)-1]
if tlast < 79.9e-6
  let tend = tlast + 4e-6
  delete all
  stop when time > $&tend
  resume
end
let tend = time[length(time)-1]
let tavg = tend - 2e-6
meas tran vstore_peak_v max v(vstore)
meas tran vstore_end_v avg v(vstore) from=$&tavg to=$&tend
meas tran nb_max_v max v(xdut.nb) from=10u to=$&tend
echo "vstore_peak_v = $&vstore_peak_v"
echo "vstore_end_v = $&vstore_end_v"
echo "nb_max_v = $&nb_max_v"
let run_end_us = tend * 1e6
echo "run_end_us = $&run_end_us"
write chain.raw v(vstore) v(pg) v(xdut.rdy) v(xdut.nb) v(xdut.pb) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gp0) v(xdut.xcore.gp1)
.endc
.end
