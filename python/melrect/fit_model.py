"""Fit the Verilog-A model's parameters (model/melrect.va) to the project's transistor runs.

`make model-fit` runs the two fitting benches at each corner (`signoff sim signoff/melrect.toml
model_fit --corner C` and model_fit_dc) and then this script, which writes model/melrect_C.inc,
a .model card that says it is generated and from which runs.

What is fitted (architecture, section 7):
- harvest, from model_fit (rect_core behind the match, VSTORE forced up a staircase of four levels
  at each of six powers): at each power the delivered current as  i = isc (1 - (V/voc)^n), fitted
  over the levels where it is positive (the rectifier's output from short circuit to open circuit; past
  voc the same law goes negative, the bridge's conduction back from the rail). Then ln isc,
  ln voc and n, each a cubic in x = (P - pref)/10 over the six powers.
- clamp, from model_fit_dc: after RDY (S1, as the clamp_iv sweep at a tenth of its rate) and
  before it (S2, the start-up stacks alone), each as  i = g vs ln(1 + exp((V - vk)/vs))  over 1 uA to 3 mA.
- iq: the reference and detector's current at 1.2 V (S1, 180 to 200 us).
- RDY: vrdy, VSTORE at RDY's rise on a 0.1 V/ms ramp (S5); tau_rdy from RDY's delay on the vref
  bench's ramp (S1): the model's R reaches 1/2 tau_rdy ln 2 after VSTORE passes vrdy.
- PG: vrise and vhyst from the slow sweep (S3, as pg_threshold); tau_pg so that the model's PG
  rises when the transistors' does on the pg_ramp ramp (S4), by bisection on a simulation of the
  model's state equations (the same as in melrect.va).
"""
import argparse
import datetime
import math
import os
import subprocess
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.pgstate import edges, thresholds  # noqa: E402
from melrect.measures import HIGH  # noqa: E402
from melrect.pce import mean_over  # noqa: E402

FREQ = 915e6
HARVEST_PDBM = [-13.0, -9.4, -5.8, -2.2, 1.4, 5.0]   # tb/model_fit.sp, in its order
T_FIRST = [3.0e-6, 1.5e-6, 1.2e-6, 1.2e-6, 1.2e-6, 1.2e-6]   # the end of its first level
T_LEVEL = 1.1e-6      # each next level: 0.1 us up, 1.0 us held
T_READ = 0.25e-6      # each level is read over its last 0.25 us (229 RF periods)
PREF = -4.0


# ---- harvest ----------------------------------------------------------------------------------

def iv_points(t, i_in, v, ends, win=T_READ):
    """(V, I) averaged over the last `win` before each time in `ends` (the ends of the staircase's
    levels); I is the current delivered into the forced VSTORE (the source's current into the
    core, negated)."""
    vs, cs = [], []
    for b in ends:
        if b > t[-1] * (1 + 1e-9) or b - win < t[0]:
            raise rawmod.RawError(f"level ending at {b:.3e} s outside the run (to {t[-1]:.3e} s)")
        b = min(b, t[-1])
        vs.append(mean_over(t, v, b - win, b))
        cs.append(-mean_over(t, i_in, b - win, b))
    return np.array(vs), np.array(cs)


def harvest_law(v, isc, voc, n):
    return isc * (1.0 - (np.maximum(v, 0.0) / voc) ** n)


def fit_harvest_point(v, i):
    """isc, voc, n of i = isc (1 - (v/voc)^n) over the points with i > 0: for each n on a grid,
    linear least squares in (isc, isc/voc^n), relative to max(i, isc/10); the best n."""
    keep = (i > 0) & (v > 0.05)
    if keep.sum() < 3:
        raise ValueError(f"{keep.sum()} levels with a positive current: the law needs 3")
    v, i = v[keep], i[keep]
    best = None
    for n in np.arange(0.6, 4.0, 0.01):
        w = 1.0 / np.maximum(i, 0.1 * i.max())
        a = np.column_stack([np.ones_like(v), -(v ** n)]) * w[:, None]
        (c0, c1), *_ = np.linalg.lstsq(a, i * w, rcond=None)
        if c0 <= 0 or c1 <= 0:
            continue
        voc = (c0 / c1) ** (1.0 / n)
        err = float(np.sum(((harvest_law(v, c0, voc, n) - i) * w) ** 2))
        if best is None or err < best[0]:
            best = (err, c0, voc, n)
    if best is None:
        raise ValueError("no harvest law fits")
    return best[1], best[2], best[3]


def fit_harvest(pdbm, points):
    """Per power (isc, voc, n), then cubics in x = (P - PREF)/10 of ln isc, ln voc and n."""
    per = [fit_harvest_point(v, i) for v, i in points]
    x = (np.asarray(pdbm) - PREF) / 10.0
    deg = min(3, len(x) - 1)
    ci = np.polyfit(x, np.log([p[0] for p in per]), deg)[::-1]
    cv = np.polyfit(x, np.log([p[1] for p in per]), deg)[::-1]
    cn = np.polyfit(x, [p[2] for p in per], deg)[::-1]
    pad = lambda c: list(c) + [0.0] * (4 - len(c))  # noqa: E731
    return per, pad(ci), pad(cv), pad(cn)


def poly(c, x):
    return c[0] + x * (c[1] + x * (c[2] + x * c[3]))


# ---- clamp -------------------------------------------------------------------------------------

def softplus(u):
    return np.where(u > 30, u, np.log1p(np.exp(np.minimum(u, 30))))


def clamp_law(v, vk, g, vs):
    return g * vs * softplus((v - vk) / vs)


def fit_clamp(v, i, i_lo=1e-6, i_hi=3e-3):
    """vk, g, vs of i = g vs ln(1 + exp((v - vk)/vs)) over i_lo..i_hi, in log(i); g by least
    squares for each (vk, vs) on a grid, refined once around the best."""
    keep = (i > i_lo) & (i < i_hi)
    if keep.sum() < 5:
        raise ValueError("fewer than 5 clamp points between 1 uA and 3 mA")
    v, i = v[keep], i[keep]
    li = np.log(i)
    best = None
    vk_grid = np.linspace(v.min() - 0.3, v.max(), 121)
    vs_grid = np.geomspace(2e-3, 0.3, 80)
    for rnd in range(2):
        for vs in vs_grid:
            for vk in vk_grid:
                s = np.log(vs * softplus((v - vk) / vs) + 1e-300)
                lg = float(np.mean(li - s))
                err = float(np.sum((s + lg - li) ** 2))
                if best is None or err < best[0]:
                    best = (err, vk, math.exp(lg), vs)
        _, vk0, _, vs0 = best
        dvk = (vk_grid[1] - vk_grid[0])
        vk_grid = np.linspace(vk0 - dvk, vk0 + dvk, 41)
        vs_grid = np.geomspace(vs0 / 1.07, vs0 * 1.07, 21)
    return best[1], best[2], best[3]


# ---- RDY and PG ---------------------------------------------------------------------------------

def sim_states(t, v, vrdy, tau_rdy, vrise, vhyst, tau_pg, wrdy=0.01, wpg=0.005):
    """The model's RDY and PG state equations (melrect.va) along a VSTORE trace, backward Euler on
    a fine grid: returns (rdy, g) at t."""
    tg = np.arange(t[0], t[-1], 20e-9)
    vg = np.interp(tg, t, v)
    r = g = 0.0
    rs, gs = np.empty_like(tg), np.empty_like(tg)
    for k in range(len(tg)):
        h = tg[k] - tg[k - 1] if k else 0.0
        on = 0.5 * (1 + math.tanh((vg[k] - vrdy) / wrdy))
        r = (r + h / tau_rdy * on) / (1 + h / tau_rdy)
        rdy = 0.5 * (1 + math.tanh((r - 0.5) / 0.02))
        for _ in range(3):  # the PG equation is implicit in g (its threshold moves with g)
            tgt = rdy * 0.5 * (1 + math.tanh((vg[k] - (vrise - vhyst * g)) / wpg))
            g_new = (gs[k - 1] if k else 0.0)
            g = (g_new + h / tau_pg * tgt) / (1 + h / tau_pg)
        rs[k], gs[k] = rdy, g
    return np.interp(t, tg, rs), np.interp(t, tg, gs)


def first_rise(t, vs, sig):
    """Time of the first rise of a logic signal on VSTORE (above 0.7 v(VSTORE))."""
    up = np.nonzero(sig > HIGH * np.maximum(vs, 1e-3))[0]
    up = up[vs[up] > 0.3]
    if len(up) == 0:
        raise ValueError("never rose")
    return float(t[up[0]])


def fit_tau_pg(t, v, t_pg, vrdy, tau_rdy, vrise, vhyst):
    """tau_pg such that the model's PG (G above 0.7) rises at t_pg on the trace v(t)."""
    lo, hi = 1e-8, 1e-4

    def rise(tau):
        _, g = sim_states(t, v, vrdy, tau_rdy, vrise, vhyst, tau)
        k = np.nonzero(g > HIGH)[0]
        return t[k[0]] if len(k) else math.inf

    if rise(lo) >= t_pg:
        return lo
    for _ in range(30):
        mid = math.sqrt(lo * hi)
        if rise(mid) < t_pg:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


# ---- the card ----------------------------------------------------------------------------------

def write_card(path, corner, p, source):
    order = ["pref", "c0", "c1", "c2", "c3", "a0", "a1", "a2", "a3", "d0", "d1", "d2", "d3",
             "pmin", "pmax", "vk0", "g0", "vs0", "vk1", "g1", "vs1", "iq",
             "vrdy", "tau_rdy", "vrise", "vhyst", "tau_pg"]
    lines = [f"* melrect Verilog-A model (model/melrect.va): parameters for corner {corner}.",
             "* Generated by python/melrect/fit_model.py (make model-fit); do not edit by hand.",
             f"* From: {source}"]
    for k, v in p.get("notes", []):
        lines.append(f"* {k}: {v}")
    lines.append(".model melrect_m melrect")
    for k in order:
        lines.append(f"+ {k}={p[k]:.6g}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def fit_corner(corner, hdir, ddir):
    """All the parameters of one corner from the raw files of its two fitting runs."""
    points = []
    for k in range(len(HARVEST_PDBM)):
        t, w = rawmod.read(os.path.join(hdir, f"model_fit_h{k}.raw"), ["i(vm)", "v(vst)"])
        ends = [T_FIRST[k] + j * T_LEVEL for j in range(4)]
        points.append(iv_points(t, w["i(vm)"], w["v(vst)"], ends))
    per, ci, cv, cn = fit_harvest(HARVEST_PDBM, points)
    p = {"pref": PREF, "pmin": min(HARVEST_PDBM), "pmax": max(HARVEST_PDBM)}
    for j in range(4):
        p[f"c{j}"], p[f"a{j}"], p[f"d{j}"] = ci[j], cv[j], cn[j]
    notes = []
    for pd, (isc, voc, n) in zip(HARVEST_PDBM, per):
        notes.append((f"harvest at {pd:+.1f} dBm", f"isc {isc * 1e6:.2f} uA, voc {voc:.4f} V, n {n:.3f}"))

    names = ["i(vm1)", "i(vq1)", "i(vm2)", "v(s1)", "v(s2)", "v(s3)", "v(s4)", "v(s5)",
             "v(rdy1)", "v(rdy4)", "v(rdy5)", "v(pg3)", "v(pg4)"]
    t, w = rawmod.read(os.path.join(ddir, "model_fit_dc.raw"), names)
    # clamp after RDY: S1 from 1.2 to 1.70 V on the way up at 0.1 V/ms (the backstop trips near
    # 1.74 V)
    m = (t >= 200e-6) & (t <= 5.7e-3) & (w["v(s1)"] <= 1.70)
    p["vk1"], p["g1"], p["vs1"] = fit_clamp(w["v(s1)"][m], w["i(vm1)"][m])
    m = (t <= 1.6e-3)
    p["vk0"], p["g0"], p["vs0"] = fit_clamp(w["v(s2)"][m], w["i(vm2)"][m])
    m = (t >= 180e-6) & (t <= 200e-6)
    p["iq"] = float(np.mean(w["i(vq1)"][m]))
    # RDY: the reference's minimum (slow ramp), then its delay on the vref bench's ramp
    t5 = first_rise(t, w["v(s5)"], w["v(rdy5)"])
    p["vrdy"] = float(np.interp(t5, t, w["v(s5)"]))
    t1 = first_rise(t, w["v(s1)"], w["v(rdy1)"])
    m = t <= 100e-6
    tx = float(np.interp(p["vrdy"], w["v(s1)"][m], t[m]))
    p["tau_rdy"] = max(t1 - tx, 1e-7) / math.log(2.0)
    notes.append(("RDY", f"at {p['vrdy']:.4f} V on 0.1 V/ms; {1e6 * (t1 - tx):.2f} us after it on "
                         f"the 12 mV/us ramp"))
    # PG thresholds (S3) and delay (S4)
    m = (t >= 10e-6)
    rise_v, fall_v, n_edges = thresholds(t[m], w["v(s3)"][m], w["v(pg3)"][m])
    if fall_v is None:
        raise ValueError("PG never fell on the slow sweep")
    p["vrise"], p["vhyst"] = rise_v, rise_v - fall_v
    ev = [e for e in edges(t, w["v(s4)"], w["v(pg4)"]) if e[0] == "rise"]
    if not ev:
        raise ValueError("PG never rose on the ramp")
    t_pg = ev[0][1]
    m = t <= 400e-6
    p["tau_pg"] = fit_tau_pg(t[m], w["v(s4)"][m], t_pg, p["vrdy"], p["tau_rdy"], p["vrise"], p["vhyst"])
    notes.append(("PG", f"rise {rise_v:.4f} V, fall {fall_v:.4f} V ({n_edges} edges); "
                        f"rises {1e6 * t_pg:.2f} us into the 100 us ramp to 1.4 V"))
    p["notes"] = notes
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--harvest", required=True, help="run folder of model_fit at the corner")
    ap.add_argument("--dc", required=True, help="run folder of model_fit_dc at the corner")
    ap.add_argument("--out", default="model")
    args = ap.parse_args(argv)
    try:
        p = fit_corner(args.corner, args.harvest, args.dc)
    except (rawmod.RawError, ValueError) as exc:
        rawmod.fail(f"{args.corner}: {exc}")
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True).stdout.strip() or "unknown"
    except OSError:
        rev = "unknown"
    source = (f"signoff sim signoff/melrect.toml model_fit and model_fit_dc --corner {args.corner} "
              f"(tb/model_fit.sp, tb/model_fit_dc.sp), commit {rev}, {datetime.date.today()}")
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"melrect_{args.corner}.inc")
    write_card(path, args.corner, p, source)
    print(f"{path}: written")
    for k, v in p["notes"]:
        print(f"  {k}: {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
