"""The model's charge-up of a 10 nF store (`make charge-up`; no rows, for the datasheet).

The Verilog-A model alone (model/melrect.va with model/melrect_CORNER.inc), compiled into the run
folder, charges 10 nF (and its own on-chip store) from 0 V at -10, -5 and 0 dBm until PG rises
(architecture, section 7). Prints pg_rise_us_m10dbm, pg_rise_us_m5dbm, pg_rise_us_0dbm (the
time from the source's turn-on to PG's rise, PG high above 0.7 v(VSTORE)) and the VSTORE where PG
rose (vstore_at_pg_v_...). A power at which PG never rises within the run prints no figure for
it and says so. Exits non-zero when a simulation fails.

Not a signoff bench: it simulates the model alone, no netlist of the project (signoff refuses a
command bench that reads none). Usage: charge_up.py --corner tt --out build/charge_up/tt
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.measures import HIGH  # noqa: E402
from melrect.model_bench import model_card, run  # noqa: E402

CSTORE = 10e-9
POWERS = [(-10, "m10dbm"), (-5, "m5dbm"), (0, "0dbm")]
T_END = 20e-3


def deck(root, corner, pdbm, tag):
    return f"""* charge_up: the Verilog-A model charging 10 nF from 0 V at {pdbm} dBm, corner {corner}
.include {model_card(root, corner)}
VPIN pin 0 {pdbm}
NDUT vstore pg 0 pin melrect_m
CS vstore 0 {CSTORE}
.control
pre_osdi melrect.osdi
tran 1u {T_END} 0 2u uic
write charge_{tag}.raw v(vstore) v(pg)
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    root = os.getcwd()
    rundir = os.path.abspath(args.out)
    os.makedirs(rundir, exist_ok=True)
    corner = args.corner
    run(["openvaf", os.path.join(root, "model", "melrect.va"), "-o",
         os.path.join(rundir, "melrect.osdi")], "openvaf.log", rundir)
    for pdbm, tag in POWERS:
        name = f"charge_{tag}.sp"
        with open(os.path.join(rundir, name), "w") as fh:
            fh.write(deck(root, corner, pdbm, tag))
        run(["ngspice", "-b", name], f"charge_{tag}.log", rundir)
        t, w = rawmod.read(os.path.join(rundir, f"charge_{tag}.raw"), ["v(vstore)", "v(pg)"])
        vs, pg = w["v(vstore)"], w["v(pg)"]
        up = np.nonzero((pg > HIGH * vs) & (vs > 0.3))[0]
        if len(up) == 0:
            print(f"# {pdbm} dBm: PG never rose within {T_END * 1e3:.0f} ms "
                  f"(VSTORE {vs[-1]:.3f} V at the end)")
            continue
        k = up[0]
        print(f"pg_rise_us_{tag} = {t[k] * 1e6:.2f}")
        print(f"vstore_at_pg_v_{tag} = {vs[k]:.4f}")
        print(f"vstore_end_v_{tag} = {vs[-1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
