"""Figures of the outage bench (tb/pg_outage.sp): VSTORE falls to 0 V within microseconds, stays
there, and returns; the reference must restart and PG must rise only over its threshold.

    vstore_at_rise_v  the lowest VSTORE at PG's first rise after the return, over the ramp copies
                      (pgstate.edges: PG already high when VSTORE passes 0.9 V is a rise at 0.9 V);
                      a ramp copy whose PG never rises after its return is an error
    vref_err_v        the largest abs(VREF at the end of a ramp copy's ramp - VREF before its
                      outage, settled) over the ramp copies
    pg_return_rises   PG's rises after the return of the hold copy (VSTORE back under the
                      threshold): each a PG that should have stayed low
    isrc_end_ua       the largest mean current a copy draws from its source over the run's last
                      10 us, in uA (the clamp's shunt when the reference is wrong)
Each copy's own figures go to standard error.
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script by a bench's post line
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.measures import mean_over  # noqa: E402
from melrect.pgstate import edges  # noqa: E402

LAST = 10e-6


def at(t, y, when):
    """y interpolated at time `when`, which must lie inside the run."""
    if not t[0] <= when <= t[-1]:
        raise rawmod.RawError(f"{when:.4e} s is outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    return float(np.interp(when, t, y))


def rises_after(t, vs, pg, t_ret):
    """PG's judged rises from t_ret on, as (time, vstore); VSTORE must be low (disarmed) then."""
    i0 = int(np.searchsorted(t, t_ret))
    if i0 >= len(t):
        raise rawmod.RawError(f"the run ends at {t[-1]:.4e} s, before the return at {t_ret:.4e} s")
    if vs[i0] >= 0.6:
        raise rawmod.RawError(f"VSTORE is {vs[i0]:.3f} V at the return ({t_ret:.4e} s), not low")
    return [(tr, vr) for kind, tr, vr in edges(t[i0:], vs[i0:], pg[i0:]) if kind == "rise"]


def ramp_copy(t, vs, pg, vref, t_before, t_ret, t_ramp_end):
    rises = rises_after(t, vs, pg, t_ret)
    if not rises:
        raise rawmod.RawError(f"PG never rose after the return at {t_ret:.4e} s")
    return {"vstore_at_rise_v": rises[0][1], "rise_us": 1e6 * (rises[0][0] - t_ret),
            "vref_before_v": at(t, vref, t_before), "vref_ramp_end_v": at(t, vref, t_ramp_end),
            "vref_final_v": at(t, vref, t[-1])}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    ap.add_argument("--ramp", nargs="+", required=True, metavar="K,T_RETURN,T_RAMP_END",
                    help="a ramp copy: its number K (traces v(vK), v(pgK), v(xK.vref)), the "
                         "time its ramp starts from 0 V and the time it ends, s")
    ap.add_argument("--hold", nargs="+", required=True, metavar="K,T_RETURN",
                    help="a hold copy: its number and the time VSTORE leaves 0 V, s")
    ap.add_argument("--before", type=float, required=True,
                    help="a time before the outage, VREF settled there in every copy, s")
    args = ap.parse_args(argv)
    try:
        ramps = [a.split(",") for a in args.ramp]
        holds = [a.split(",") for a in args.hold]
        if any(len(r) != 3 for r in ramps) or any(len(h) != 2 for h in holds):
            raise rawmod.RawError("--ramp takes K,T_RETURN,T_RAMP_END and --hold K,T_RETURN")
        ks = [r[0] for r in ramps] + [h[0] for h in holds]
        names = [f"v(v{k})" for k in ks] + [f"v(pg{k})" for k in ks] + [f"i(vs{k})" for k in ks]
        names += [f"v(x{r[0]}.vref)" for r in ramps]
        t, w = rawmod.read(rawmod.run_path(args.raw), names)
        if t[-1] - t[0] <= LAST:
            raise rawmod.RawError(f"the run is {t[-1] - t[0]:.3e} s long, no {LAST:g} s window")
        per = {}
        for k, t_ret, t_end in ramps:
            per[k] = ramp_copy(t, w[f"v(v{k})"], w[f"v(pg{k})"], w[f"v(x{k}.vref)"],
                               args.before, float(t_ret), float(t_end))
        rises = 0
        for k, t_ret in holds:
            r = rises_after(t, w[f"v(v{k})"], w[f"v(pg{k})"], float(t_ret))
            per[k] = {"pg_rises": len(r)}
            rises += len(r)
        for k in ks:
            per[k]["isrc_end_ua"] = -1e6 * mean_over(t, w[f"i(vs{k})"], t[-1] - LAST, t[-1])
    except rawmod.RawError as exc:
        rawmod.fail(str(exc))
    rk = [r[0] for r in ramps]
    print(f"vstore_at_rise_v = {min(per[k]['vstore_at_rise_v'] for k in rk):.5f}")
    err = max(abs(per[k]["vref_ramp_end_v"] - per[k]["vref_before_v"]) for k in rk)
    print(f"vref_err_v = {err:.5f}")
    print(f"pg_return_rises = {rises}")
    print(f"isrc_end_ua = {max(per[k]['isrc_end_ua'] for k in ks):.4f}")
    for k in ks:
        print(f"copy {k}: " + ", ".join(f"{n} {v:.5g}" for n, v in per[k].items()), file=sys.stderr)


if __name__ == "__main__":
    main()
