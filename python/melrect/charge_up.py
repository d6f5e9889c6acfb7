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


def charge(root, rundir, corner, pdbm, tag):
    """One model run: 10 nF from 0 V at pdbm. Returns (t_rise_s or None, v_at_rise, v_end)."""
    name = f"charge_{tag}.sp"
    with open(os.path.join(rundir, name), "w") as fh:
        fh.write(deck(root, corner, pdbm, tag))
    run(["ngspice", "-b", name], f"charge_{tag}.log", rundir)
    t, w = rawmod.read(os.path.join(rundir, f"charge_{tag}.raw"), ["v(vstore)", "v(pg)"])
    vs, pg = w["v(vstore)"], w["v(pg)"]
    up = np.nonzero((pg > HIGH * vs) & (vs > 0.3))[0]
    if len(up) == 0:
        return None, None, float(vs[-1])
    k = up[0]
    return float(t[k]), float(vs[k]), float(vs[-1])


def chain_deck(root, corner, t_end):
    return f"""* charge_up: the Verilog-A model in the chain bench's load (tb/chain.sp): -5 dBm, 500 pF and the
* MCU model (idle until PG, then its bursts), from 0 V, corner {corner}
.include {model_card(root, corner)}
.include {os.path.join(root, "tb", "lib", "mcu.spice")}
VPIN pin 0 -5
NDUT vstore pg 0 pin melrect_m
CSTORE vstore 0 500p
XMCU vstore pg 0 mcu
.control
pre_osdi melrect.osdi
tran 1n {t_end:.3e} 0 1n uic
write chain_model.raw v(vstore) v(pg)
.endc
.end
"""


def chain_model(root, rundir, corner, t_end):
    """The model beside the chain bench's transistor run (datasheet): -5 dBm into 500 pF and the
    MCU from 0 V, as long as that run. Returns (t, vstore, pg)."""
    with open(os.path.join(rundir, "chain_model.sp"), "w") as fh:
        fh.write(chain_deck(root, corner, t_end))
    run(["ngspice", "-b", "chain_model.sp"], "chain_model.log", rundir)
    t, w = rawmod.read(os.path.join(rundir, "chain_model.raw"), ["v(vstore)", "v(pg)"])
    return t, w["v(vstore)"], w["v(pg)"]


def compile_model(root, rundir):
    os.makedirs(rundir, exist_ok=True)
    run(["openvaf", os.path.join(root, "model", "melrect.va"), "-o",
         os.path.join(rundir, "melrect.osdi")], "openvaf.log", rundir)


def floor_dbm(root, rundir, corner, lo=-20.0, hi=-4.0, step=0.25):
    """The lowest available power (to `step` dB) at which the model's PG rises within T_END from a
    cold start into 10 nF, by bisection between lo (assumed not to rise) and hi (must rise).
    Returns (power, t_rise_s) or None if PG does not rise even at hi."""
    t_hi = charge(root, rundir, corner, hi, "floor_hi")[0]
    if t_hi is None:
        return None
    if charge(root, rundir, corner, lo, "floor_lo")[0] is not None:
        return lo, None
    k = 0
    while hi - lo > step and k < 12:  # a count, not a clock
        mid = round((hi + lo) / 2 / step) * step
        if mid in (lo, hi):
            break
        t_mid = charge(root, rundir, corner, mid, f"floor_{k}")[0]
        if t_mid is None:
            lo = mid
        else:
            hi, t_hi = mid, t_mid
        k += 1
    return hi, t_hi


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--floor", action="store_true",
                    help="also print floor_dbm: the lowest power at which PG rises within the run")
    args = ap.parse_args()
    root = os.getcwd()
    rundir = os.path.abspath(args.out)
    compile_model(root, rundir)
    for pdbm, tag in POWERS:
        t_rise, v_rise, v_end = charge(root, rundir, args.corner, pdbm, tag)
        if t_rise is None:
            print(f"# {pdbm} dBm: PG never rose within {T_END * 1e3:.0f} ms "
                  f"(VSTORE {v_end:.3f} V at the end)")
            continue
        print(f"pg_rise_us_{tag} = {t_rise * 1e6:.2f}")
        print(f"vstore_at_pg_v_{tag} = {v_rise:.4f}")
        print(f"vstore_end_v_{tag} = {v_end:.4f}")
    if args.floor:
        fl = floor_dbm(root, rundir, args.corner)
        if fl is None:
            print("# floor: PG does not rise even at -4 dBm")
        else:
            print(f"floor_dbm = {fl[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
