"""Power conversion efficiency and steady-state figures of an RF bench.

PCE = Pout / Pav, with Pout the time-average of v^2 / R over whole RF cycles at the end of the
run (ngspice's steps are unequal, so the average is a trapezoidal integral over time divided by
the window's length), and Pav the source's available power, 10^(dBm/10) mW.

The window must be in steady state: the cycle-averaged VSTORE may drift by less than 0.5 % from
the window's first cycle to its last, or no figure is given.
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script by a bench's post line
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402

DRIFT_MAX = 0.005


def pav_w(pdbm):
    return 1e-3 * 10 ** (pdbm / 10.0)


def window(t, freq, cycles):
    """The window of the last `cycles` whole RF periods of the run."""
    t_end = t[-1]
    t0 = t_end - cycles / freq
    if t0 < t[0]:
        raise rawmod.RawError(f"window of {cycles} cycles starts before the run ({t0:.3e} s)")
    return t0, t_end


def mean_over(t, y, t0, t1):
    """Time-average of y over [t0, t1], linear between ngspice's (unequal) points."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise rawmod.RawError(f"window {t0:.4e}..{t1:.4e} s outside the run {t[0]:.4e}..{t[-1]:.4e} s")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return np.trapezoid(yy, tt) / (t1 - t0)


def steady_drift(t, v, freq, t0, t1):
    """Relative change of the cycle-averaged voltage from the window's first cycle to its last."""
    p = 1.0 / freq
    first = mean_over(t, v, t0, t0 + p)
    last = mean_over(t, v, t1 - p, t1)
    scale = max(abs(last), 1e-3)
    return abs(last - first) / scale


def pce_pct(t, v, rload, pdbm, freq, cycles):
    t0, t1 = window(t, freq, cycles)
    drift = steady_drift(t, v, freq, t0, t1)
    if drift > DRIFT_MAX:
        raise rawmod.RawError(f"VSTORE not settled: drifts {100 * drift:.2f} % across the window")
    pout = mean_over(t, v * v, t0, t1) / rload
    return 100.0 * pout / pav_w(pdbm), mean_over(t, v, t0, t1)


def bulk_fwd(t, a, c, vs, nb, pb, t0, t1):
    """Largest forward bias of any bridge junction over [t0, t1], clipped at 0:
    v(NB) - min(v(A), v(C), 0) and max(v(A), v(C), v(VSTORE)) - v(PB)."""
    m = (t >= t0) & (t <= t1)
    low = np.minimum(np.minimum(a[m], c[m]), 0.0)
    high = np.maximum(np.maximum(a[m], c[m]), vs[m])
    return max(0.0, float(np.max(nb[m] - low)), float(np.max(high - pb[m])))


# Bridge and BBCC devices of rect_core: (gate, drain, source, bulk) nets, inside the core
DEVICES = {
    "MN0": ("gn0", "a", "gnd", "nb"), "MN1": ("gn1", "c", "gnd", "nb"),
    "MP0": ("gp0", "a", "vstore", "pb"), "MP1": ("gp1", "c", "vstore", "pb"),
    "MB1": ("gn1", "c", "nb", "nb"), "MB2": ("gn0", "a", "nb", "nb"),
    "MB3": ("gp0", "a", "pb", "pb"), "MB4": ("gp1", "c", "pb", "pb"),
}


def gate_stress(nodes):
    """Largest abs(gate-drain), abs(gate-source), abs(gate-bulk) voltage over the whole run, of every
    bridge and BBCC device, and the device and pair where it occurs. `nodes` maps the net names
    of DEVICES (gnd as zeros) to waves."""
    worst = (0.0, "")
    for dev, (g, d, s_, b) in DEVICES.items():
        for other, label in ((d, "gd"), (s_, "gs"), (b, "gb")):
            v = float(np.max(np.abs(nodes[g] - nodes[other])))
            if v > worst[0]:
                worst = (v, f"{dev} {label}")
    return worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    ap.add_argument("--pdbm", type=float, required=True, help="available power, dBm")
    ap.add_argument("--rload", type=float, help="load resistance, ohm (prints pce_pct)")
    ap.add_argument("--freq", type=float, default=915e6)
    ap.add_argument("--cycles", type=int, default=200, help="whole RF cycles in the window")
    ap.add_argument("--mean", action="store_true", help="print vstore_v, the window mean")
    ap.add_argument("--vdiff", action="store_true",
                    help="print vdiff_max_v, the largest abs(v(A) - v(C)) over the whole run")
    ap.add_argument("--stress", action="store_true",
                    help="print gate_stress_v, the largest gate-drain, -source or -bulk voltage "
                         "of any bridge or BBCC device over the whole run (second review, case 2)")
    ap.add_argument("--core", default="xdut.xcore.", help="hierarchy of rect_core's inner nets")
    ap.add_argument("--vstore", default="v(vstore)")
    ap.add_argument("--a", default="v(xdut.xcore.a)")
    ap.add_argument("--c", default="v(xdut.xcore.c)")
    ap.add_argument("--nb", default="v(xdut.nb)")
    ap.add_argument("--pb", default="v(xdut.pb)")
    args = ap.parse_args(argv)
    try:
        gates = [f"v({args.core}{g})" for g in ("gn0", "gn1", "gp0", "gp1")] if args.stress else []
        t, w = rawmod.read(rawmod.run_path(args.raw),
                           [args.vstore, args.a, args.c, args.nb, args.pb] + gates)
        t0, t1 = window(t, args.freq, args.cycles)
        v = w[args.vstore]
        drift = steady_drift(t, v, args.freq, t0, t1)
        if drift > DRIFT_MAX:
            raise rawmod.RawError(f"VSTORE not settled: drifts {100 * drift:.2f} % across the window")
        if args.rload:
            pce, _ = pce_pct(t, v, args.rload, args.pdbm, args.freq, args.cycles)
            print(f"pce_pct = {pce:.4f}")
        if args.mean:
            print(f"vstore_v = {mean_over(t, v, t0, t1):.5f}")
        if args.vdiff:
            print(f"vdiff_max_v = {float(np.max(np.abs(w[args.a] - w[args.c]))):.5f}")
        if args.stress:
            nodes = {"a": w[args.a], "c": w[args.c], "nb": w[args.nb], "pb": w[args.pb],
                     "vstore": v, "gnd": np.zeros_like(v)}
            nodes.update({g: w[f"v({args.core}{g})"] for g in ("gn0", "gn1", "gp0", "gp1")})
            stress, where = gate_stress(nodes)
            print(f"gate_stress_v = {stress:.5f}")
            print(f"gate stress worst at {where}", file=sys.stderr)
        fwd = bulk_fwd(t, w[args.a], w[args.c], v, w[args.nb], w[args.pb], t0, t1)
        print(f"bulk_fwd_v = {fwd:.5f}")
    except rawmod.RawError as exc:
        rawmod.fail(str(exc))


if __name__ == "__main__":
    main()
