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
from melrect.measures import HIGH, gate_stress, mean_over, rdy_falls  # noqa: E402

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


def dut_figures(t, w, args, prefix, vname, t_end):
    """The figures of one copy of the chip: its steady-state window is the last `cycles` periods
    before t_end; vdiff and gate stress are taken over the whole run up to t_end."""
    m = t <= t_end * (1 + 1e-9)
    tt = t[m]
    get = {k: w[k][m] for k in w}
    v = get[vname]
    t0, t1 = window(tt, args.freq, args.cycles)
    drift = steady_drift(tt, v, args.freq, t0, t1)
    net = lambda n: get[f"v({prefix}{n})"]  # noqa: E731
    a, c = net(args.a), net(args.c)
    # Peaks (vstore_max_v, vdiff, gate stress) and the window's largest forward bias hold whether
    # or not VSTORE has settled; the steady-state figures (pce_pct, vstore_v) need it.
    out = {"vstore_max_v": float(np.max(v)), "vdiff_max_v": float(np.max(np.abs(a - c))),
           "bulk_fwd_v": bulk_fwd(tt, a, c, v, net(args.nb), net(args.pb), t0, t1),
           "pce": None, "mean": None, "unsettled": None}
    if drift > DRIFT_MAX:
        out["unsettled"] = f"{vname}: VSTORE not settled: drifts {100 * drift:.2f} % across the window"
    else:
        out["pce"] = pce_pct(tt, v, args.rload, args.pdbm, args.freq, args.cycles)[0] if args.rload else None
        out["mean"] = mean_over(tt, v, t0, t1)
    if args.stress:
        nodes = {"a": a, "c": c, "nb": net(args.nb), "pb": net(args.pb), "vstore": v,
                 "gnd": np.zeros_like(v)}
        nodes.update({g: net(args.core + g) for g in ("gn0", "gn1", "gp0", "gp1")})
        out["stress"] = gate_stress(nodes)
    return out


def _each(figs, args):
    """One raw file's own figures, worst over its copies, as text for stderr."""
    out = [f"vstore_max_v {max(f['vstore_max_v'] for f in figs):.5f}",
           f"vdiff_max_v {max(f['vdiff_max_v'] for f in figs):.5f}",
           f"bulk_fwd_v {max(f['bulk_fwd_v'] for f in figs):.5f}"]
    if args.stress:
        s, where = max((f["stress"] for f in figs), key=lambda s: s[0])
        out.append(f"gate_stress_v {s:.5f} ({where})")
    return out


def overrides_idle(t, vs, traces, t0, t1):
    """The case of the clamp bench's held start once the core sleeps at the clamp's knee (review R1):
    the clamp's overrides, active low (the fast path's K2B, the backstop's BKB), stay high
    (above HIGH x v(VSTORE)) over [t0, t1], so that the step meets the linear loop alone. Returns
    None if so, else a message naming the first override found on."""
    m = (t >= t0) & (t <= t1)
    if not m.any():
        raise rawmod.RawError(f"no sample between {t0:g} and {t1:g} s")
    for name, v in traces.items():
        low = v[m] <= HIGH * vs[m]
        if low.any():
            return f"{name} low (on) at {t[m][np.argmax(low)]:g} s"
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    ap.add_argument("--pdbm", type=float, required=True, help="available power, dBm")
    ap.add_argument("--rload", type=float, help="load resistance, ohm (prints pce_pct)")
    ap.add_argument("--freq", type=float, default=915e6)
    ap.add_argument("--cycles", type=int, default=200, help="whole RF cycles in the window")
    ap.add_argument("--mean", action="store_true", help="print vstore_v, the window mean")
    ap.add_argument("--vmax", action="store_true", help="print vstore_max_v over the whole run")
    ap.add_argument("--vdiff", action="store_true",
                    help="print vdiff_max_v, the largest abs(v(A) - v(C)) over the whole run")
    ap.add_argument("--stress", action="store_true",
                    help="print gate_stress_v, the largest gate-drain, -source or -bulk voltage "
                         "of any bridge or BBCC device over the whole run (design review M2)")
    ap.add_argument("--dut", action="append",
                    help="PREFIX:VSTORE[:TEND] of one copy of the chip, e.g. xc.:vsc:4e-6 (nets "
                         "v(PREFIXxcore.a) ...; window before TEND); several copies: the worst "
                         "figure of all. Default: the single copy xdut. on v(vstore)")
    ap.add_argument("--also", action="append", default=[], metavar="FILE",
                    help="a further raw file of the same bench (e.g. the clamp bench's held start), "
                         "judged the same way: every figure printed is the worst over all the files "
                         "(peaks over each whole run, bulk_fwd_v over each run's last `cycles` "
                         "periods, pce_pct and vstore_v the lowest); each file's own figures go to "
                         "stderr")
    ap.add_argument("--rdy", help="VSTORE:RDY nodes of a copy whose rdy_falls is printed, counted "
                                  "in the last --also file if any (the held start), else in RAW")
    ap.add_argument("--idle", metavar="NODE,NODE:T0:T1",
                    help="the last --also file's case: these active-low override nodes (the clamp's "
                         "fast path and backstop) stay high from T0 to T1 (before the held start's "
                         "step); if not, no figure is printed and the script exits non-zero")
    ap.add_argument("--core", default="xcore.", help="hierarchy of rect_core inside a copy")
    ap.add_argument("--a", default="xcore.a")
    ap.add_argument("--c", default="xcore.c")
    ap.add_argument("--nb", default="nb")
    ap.add_argument("--pb", default="pb")
    args = ap.parse_args(argv)
    try:
        duts = []
        for spec in args.dut or ["xdut.:vstore"]:
            parts = spec.split(":")
            duts.append((parts[0], f"v({parts[1]})", float(parts[2]) if len(parts) > 2 else None))
        names = set()
        for prefix, vname, _ in duts:
            names.add(vname)
            for n in (args.a, args.c, args.nb, args.pb):
                names.add(f"v({prefix}{n})")
            if args.stress:
                names.update(f"v({prefix}{args.core}{g})" for g in ("gn0", "gn1", "gp0", "gp1"))
        files = [args.raw] + args.also
        if args.idle and not args.also:
            rawmod.fail("--idle judges the last --also file, and none is given")
        figs = []
        for k, path in enumerate(files):
            want = set(names)
            rdy_here = args.rdy and k == len(files) - 1
            if rdy_here:
                rv, rr = args.rdy.split(":")
                want.update({f"v({rv})", f"v({rr})"})
            idle_here = args.idle and k == len(files) - 1
            if idle_here:
                inodes, it0, it1 = args.idle.split(":")
                inames = [f"v({n})" for n in inodes.split(",")]
                want.update(inames)
            t, w = rawmod.read(rawmod.run_path(path), sorted(want))
            if idle_here:
                vs_name = duts[0][1]
                msg = overrides_idle(t, w[vs_name], {n: w[n] for n in inames}, float(it0), float(it1))
                if msg:
                    rawmod.fail(f"{path}: the case is not reached, an override is on before the step: {msg}")
            these = [dut_figures(t, w, args, p, v, te if te is not None else t[-1]) for p, v, te in duts]
            if len(files) > 1:
                print(f"{path}: " + ", ".join(_each(these, args)), file=sys.stderr)
            figs += these
            if rdy_here:
                n_rdy_falls = rdy_falls(t, w[f"v({rv})"], w[f"v({rr})"])
        unsettled = [f["unsettled"] for f in figs if f["unsettled"]]
        if unsettled:
            # No steady-state figure is printed (the sign-off then has no value for its rows,
            # which fails them); the others follow.
            for msg in unsettled:
                print(f"pce: {msg}: pce_pct and vstore_v not printed", file=sys.stderr)
        else:
            if args.rload:
                print(f"pce_pct = {min(f['pce'] for f in figs):.4f}")
            if args.mean:
                print(f"vstore_v = {min(f['mean'] for f in figs):.5f}")
        if args.vmax:
            print(f"vstore_max_v = {max(f['vstore_max_v'] for f in figs):.5f}")
        if args.vdiff:
            print(f"vdiff_max_v = {max(f['vdiff_max_v'] for f in figs):.5f}")
        if args.stress:
            stress, where = max((f["stress"] for f in figs), key=lambda s: s[0])
            print(f"gate_stress_v = {stress:.5f}")
            print(f"gate stress worst at {where}", file=sys.stderr)
        print(f"bulk_fwd_v = {max(f['bulk_fwd_v'] for f in figs):.5f}")
        if args.rdy:
            print(f"rdy_falls = {n_rdy_falls}")
    except rawmod.RawError as exc:
        rawmod.fail(str(exc))


if __name__ == "__main__":
    main()
