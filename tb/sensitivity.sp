* melrect sensitivity bench: -12 dBm available power into 20 kohm and 20 pF (row vstore_sensitivity)
* Cold start from 0 V. The run goes on until VSTORE and the core's n-gate bias VBN have settled
* (review of milestone 2, R4): from 5 us on, every 1 us, the means of VSTORE and of VBN over the
* last 0.5 us are compared with their means over the 0.5 us that ended 2 us earlier; the run stops
* once both differ by < 0.5 % (VBN against its level plus 10 mV, so a bias near 0 V cannot divide
* by zero), or at 30 us. A run that has not settled by 30 us writes no raw file,
* so the post fails and the row has no value (a shelf is not a figure). VBN is in the rule because
* VSTORE alone passed ss_cold's shelf: flat over 2 us (0.39 %) at 5 us while VBN still crept
* (1.95 %, then 29 % over the next 2 us), so the CI run of commit 76bce61 read 0.41915 V there at
* 5 us (docs/failures.md, entries 54 and 100). Each check echoes "check t vstore_last vstore_prev
* vbn_last vbn_prev drift_vstore drift_vbn" into the run's log.
* reltol 1e-4 in this bench (the project's 1e-3 elsewhere; the sleep bench tried it and went back to
* 1e-3 for its cost, entry 129): at 1e-3 the
* capacitively driven gate nodes carry a residual that settles as a false bias offset, largest at
* ff_hot (docs/failures.md, entry 101); at ff_hot this deck at 1e-3 never settled (VSTORE's 0.5 us
* means 0.455 to 0.470 V, VBN 0.177 to 0.191 V, a ~3 us swing to the 30 us cap) and the same deck
* at 1e-4 sat at 0.4408 V from 5 us, drifting 0.03 % (entry 128).
* 20 kohm x 60 pF = 1.2 us: the 2 us lag spans more than one time constant, so a rail still
* charging shows as drift. Post: vstore_v, the mean over the last 200 whole periods, refused
* unless VSTORE drifts < 0.5 % across them; settle_us, where the run stopped.
.include spice/melrect.spice
.include spice/match.spice
.include tb/lib/rfsrc.spice
.include tb/lib/loads.spice
XSRC sp sn rfsrc pdbm=-12
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r=20k c=20p
* KLU (review R5's lever): at ff_hot the same vstore_v (0.45788 V) and settle_us (6) as the default
* solver in the CI rehearsal of commit db9523f, in 12.8 min against 14.6 (docs/failures.md, entry 137)
.option reltol=1e-4 klu
.control
set num_threads=1
save v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb) v(xdut.xcore.vbn)
stop when time > 5u
tran 20p 30u 0 27p uic
let settled = 0
let k = 0
* at most 25 checks (5 to 30 us, 1 us apart); a count, not a clock
while k < 26
  let tend = time[length(time)-1]
  let t1 = tend - 0.5e-6
  let t2 = tend - 2.5e-6
  let t3 = tend - 2e-6
  meas tran vlast avg v(vstore) from=$&t1 to=$&tend
  meas tran vprev avg v(vstore) from=$&t2 to=$&t3
  meas tran blast avg v(xdut.xcore.vbn) from=$&t1 to=$&tend
  meas tran bprev avg v(xdut.xcore.vbn) from=$&t2 to=$&t3
  let drift = abs(vlast - vprev) / vlast
  let bdrift = abs(blast - bprev) / (abs(blast) + 0.01)
  echo "check $&tend $&vlast $&vprev $&blast $&bprev $&drift $&bdrift"
  if drift < 0.005 & bdrift < 0.005
    let settled = 1
    break
  end
  if tend > 29.9e-6
    break
  end
  let tnext = tend + 1e-6
  delete all
  stop when time > $&tnext
  resume
  let k = k + 1
end
let settle_us = tend * 1e6
echo "settle_us = $&settle_us"
if settled = 1
  write sensitivity.raw v(vstore) v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.nb) v(xdut.pb)
else
  echo "sensitivity: VSTORE not settled by 30 us: no raw file written"
end
.endc
.end
