"""Figures of the sleep bench (tb/sleep.sp; review of milestone 2, R1): the MCU asleep at -5 dBm.

    sleep_min_v     the lowest VSTORE from 2 us after the hold's release (TFREE) to the end
    sleep_level_v   VSTORE's time-average over the last 2 us
    rdy_falls       falls of RDY after its first rise, over the whole run (measures.rdy_falls)
    gate_stress_v   largest gate-drain, -source or -bulk voltage of any bridge or BBCC device,
                    over the whole run (measures.gate_stress)
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script by a bench's post line
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.measures import gate_stress, mean_over, rdy_falls  # noqa: E402

CORE = "xdut.xcore."


def figures(t, w, tfree, settle=2e-6, last=2e-6):
    vs = w["v(vstore)"]
    after = t >= tfree + settle
    if not after.any() or t[-1] - last < tfree + settle:
        raise rawmod.RawError(f"the run ends at {t[-1]:.4e} s, before TFREE + {settle:g} s and a "
                              f"{last:g} s window")
    nodes = {"a": w[f"v({CORE}a)"], "c": w[f"v({CORE}c)"], "nb": w["v(xdut.nb)"],
             "pb": w["v(xdut.pb)"], "vstore": vs, "gnd": np.zeros_like(vs)}
    nodes.update({g: w[f"v({CORE}{g})"] for g in ("gn0", "gn1", "gp0", "gp1")})
    stress, where = gate_stress(nodes)
    return {"sleep_min_v": float(np.min(vs[after])),
            "sleep_level_v": mean_over(t, vs, t[-1] - last, t[-1]),
            "rdy_falls": rdy_falls(t, vs, w["v(xdut.rdy)"]),
            "gate_stress_v": stress, "where": where}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    ap.add_argument("--tfree", type=float, required=True, help="the hold's release, s")
    args = ap.parse_args(argv)
    names = ["v(vstore)", "v(xdut.rdy)", "v(xdut.nb)", "v(xdut.pb)"]
    names += [f"v({CORE}{n})" for n in ("a", "c", "gn0", "gn1", "gp0", "gp1")]
    try:
        t, w = rawmod.read(rawmod.run_path(args.raw), names)
        f = figures(t, w, args.tfree)
    except rawmod.RawError as exc:
        rawmod.fail(str(exc))
    print(f"sleep_min_v = {f['sleep_min_v']:.5f}")
    print(f"sleep_level_v = {f['sleep_level_v']:.5f}")
    print(f"rdy_falls = {f['rdy_falls']}")
    print(f"gate_stress_v = {f['gate_stress_v']:.5f}")
    print(f"gate stress at {f['where']}", file=sys.stderr)


if __name__ == "__main__":
    main()
