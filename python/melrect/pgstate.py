"""PG's state, edges and thresholds from a bench's VSTORE and PG traces.

The rules (melrect architecture, section 3, from the design review's F7):
- PG starts low and is first judged when VSTORE reaches 0.9 V on the way up; PG already high
  there counts as a rise at 0.9 V.
- PG is high where v(PG) > 0.7 v(VSTORE), low where v(PG) < 0.3 v(VSTORE), and keeps its state in
  between (a dead band with memory, so PG hovering near VSTORE/2 makes no edge).
- Edges are state changes while VSTORE >= 0.9 V rising or >= 0.6 V falling: once armed at 0.9 V,
  judging goes on down to 0.6 V; below 0.6 V the state returns to low without an edge and the
  next judging starts again at 0.9 V.
- A run that starts with VSTORE above 0.9 V (a sweep down first) is judged from its first point,
  in the state PG shows there, which is no edge.
The VSTORE at an edge is interpolated at the crossing of the dead band's far side.
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script by a bench's post line
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.measures import HIGH, LOW, gate_stress, rdy_falls  # noqa: E402

ARM_V = 0.9
DISARM_V = 0.6


def _cross(t, vs, pg, i, frac):
    """Time and VSTORE where v(PG) - frac v(VSTORE) changes sign between points i-1 and i."""
    d0 = pg[i - 1] - frac * vs[i - 1]
    d1 = pg[i] - frac * vs[i]
    x = 0.0 if d1 == d0 else min(1.0, max(0.0, d0 / (d0 - d1)))
    return t[i - 1] + x * (t[i] - t[i - 1]), vs[i - 1] + x * (vs[i] - vs[i - 1])


def edges(t, vs, pg):
    """List of (kind, time, vstore) for every judged PG edge, kind 'rise' or 'fall'."""
    out = []
    armed = False
    state = False
    for i in range(len(t)):
        v = vs[i]
        if i == 0 and v >= ARM_V:
            # a run that starts above 0.9 V (a sweep down first) is judged from its first point,
            # in the state PG shows there; that state is no edge
            armed = True
            state = bool(pg[0] > HIGH * v)
            continue
        if not armed:
            if v >= ARM_V:
                armed = True
                state = False
                if pg[i] > HIGH * v:
                    state = True
                    # a PG already high at arming counts as a rise at 0.9 V
                    x = (ARM_V - vs[i - 1]) / (v - vs[i - 1]) if v > vs[i - 1] else 1.0
                    tr = t[i - 1] + x * (t[i] - t[i - 1])
                    out.append(("rise", tr, ARM_V))
            continue
        if v < DISARM_V:
            armed = False
            state = False
            continue
        if not state and pg[i] > HIGH * v:
            state = True
            tr, vr = _cross(t, vs, pg, i, HIGH)
            out.append(("rise", tr, vr))
        elif state and pg[i] < LOW * v:
            state = False
            tf, vf = _cross(t, vs, pg, i, LOW)
            out.append(("fall", tf, vf))
    return out


def thresholds(t, vs, pg):
    """(rise_v, fall_v, n_edges): VSTORE at the first rise and at the first fall, in whichever
    order the sweep brings them; fall_v is None where PG never fell."""
    ev = edges(t, vs, pg)
    rises = [e for e in ev if e[0] == "rise"]
    if not rises:
        raise rawmod.RawError("PG never rose while judged")
    falls = [e for e in ev if e[0] == "fall"]
    return rises[0][2], (falls[0][2] if falls else None), len(ev)


def pg_low_ratio(t, vs, pg, v_from=0.3, v_to=ARM_V):
    """Largest v(PG)/v(VSTORE) while VSTORE is between v_from and its first pass of v_to (design
    review M5): PG must read low to a CMOS input there, before it is judged."""
    above = np.nonzero(vs >= v_from)[0]
    if len(above) == 0:
        raise rawmod.RawError(f"VSTORE never reached {v_from} V")
    i0 = above[0]
    past = np.nonzero(vs[i0:] >= v_to)[0]
    i1 = i0 + past[0] if len(past) else len(vs)
    if i1 <= i0:
        i1 = i0 + 1
    return float(np.max(pg[i0:i1] / vs[i0:i1]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    ap.add_argument("--vstore", default="v(vstore)")
    ap.add_argument("--pg", default="v(pg)")
    ap.add_argument("--mode", choices=["threshold", "ramp", "burst", "edges", "rdy"], default="threshold",
                    help="threshold: rise_v fall_v hyst_v edges; ramp: rise_us vstore_at_rise_v (no rise: rise_us "
                         "is the run's length, a lower bound, and vstore_at_rise_v is left out); "
                         "burst: spurious_edges; edges: pg_edges, pg_rises and vstore_at_pg_v; "
                         "rdy: rdy_falls summed over the --copies (no PG read)")
    ap.add_argument("--stress", action="store_true",
                    help="edges mode: also print gate_stress_v over the whole run (melrect.measures.gate_stress, "
                         "second review case 2 and M2); needs the core's gate, leg and well nodes saved")
    ap.add_argument("--core", default="xdut.xcore.", help="hierarchy of rect_core's inner nets")
    ap.add_argument("--min-rise-v", type=float, default=0.98,
                    help="burst mode: a first rise below this counts as a spurious edge")
    ap.add_argument("--rdy", help="also print rdy_falls of this trace (e.g. v(xdut.rdy))")
    ap.add_argument("--copies", nargs="+", metavar="VSTORE,RDY",
                    help="rdy mode: one pair of traces per copy of the chip in the run (e.g. "
                         "'v(v1),v(r1)'); a copy whose RDY never rose is an error")
    args = ap.parse_args(argv)
    try:
        if args.mode == "rdy":
            if not args.copies:
                raise rawmod.RawError("rdy mode needs --copies")
            pairs = [c.split(",") for c in args.copies]
            if any(len(p) != 2 for p in pairs):
                raise rawmod.RawError(f"--copies takes VSTORE,RDY pairs, not {args.copies}")
            t, w = rawmod.read(rawmod.run_path(args.raw), [n for p in pairs for n in p])
            falls = []
            for vs_name, rdy_name in pairs:
                try:
                    falls.append(rdy_falls(t, w[vs_name], w[rdy_name]))
                except rawmod.RawError as exc:
                    raise rawmod.RawError(f"{rdy_name}: {exc}") from exc
            print(f"rdy_falls = {sum(falls)}")
            print("rdy_falls by copy: " + " ".join(str(f) for f in falls), file=sys.stderr)
            return
        core = [f"v({args.core}{n})" for n in ("a", "c", "gn0", "gn1", "gp0", "gp1")] + ["v(xdut.nb)", "v(xdut.pb)"]
        t, w = rawmod.read(rawmod.run_path(args.raw), [args.vstore, args.pg]
                           + ([args.rdy] if args.rdy else []) + (core if args.stress else []))
        vs, pg = w[args.vstore], w[args.pg]
        if args.rdy:
            print(f"rdy_falls = {rdy_falls(t, vs, w[args.rdy])}")
        if args.mode in ("ramp", "edges"):
            print(f"pg_low_ratio = {pg_low_ratio(t, vs, pg):.4f}")
        ev = edges(t, vs, pg)
        if args.mode == "threshold":
            rise_v, fall_v, n = thresholds(t, vs, pg)
            if fall_v is None:
                raise rawmod.RawError("PG never fell after its rise")
            print(f"rise_v = {rise_v:.5f}")
            print(f"fall_v = {fall_v:.5f}")
            print(f"hyst_v = {rise_v - fall_v:.5f}")
            print(f"edges = {n}")
        elif args.mode == "ramp":
            rises = [e for e in ev if e[0] == "rise"]
            if not rises:
                # No rise within the run: the response is longer than the run, so rise_us is
                # the run's length, a lower bound; vstore_at_rise_v has no value (not printed).
                print(f"rise_us = {1e6 * (t[-1] - t[0]):.4f}")
                print("pgstate: PG never rose within the run; rise_us is the run's length, a lower "
                      "bound, and vstore_at_rise_v is not printed", file=sys.stderr)
            else:
                print(f"rise_us = {1e6 * (rises[0][1] - t[0]):.4f}")
                print(f"vstore_at_rise_v = {rises[0][2]:.5f}")
        elif args.mode == "burst":
            rises = [e for e in ev if e[0] == "rise"]
            if not rises:
                raise rawmod.RawError("PG never rose while judged")
            spurious = len(ev) - 1 + (1 if rises[0][2] < args.min_rise_v else 0)
            print(f"spurious_edges = {spurious}")
        else:
            rises = [e for e in ev if e[0] == "rise"]
            print(f"pg_edges = {len(ev)}")
            print(f"pg_rises = {len(rises)}")
            if rises:
                print(f"vstore_at_pg_v = {rises[0][2]:.5f}")
                print(f"pg_rise_us = {1e6 * rises[0][1]:.4f}")
            if args.stress:
                nodes = {n: w[f"v({args.core}{n})"] for n in ("a", "c", "gn0", "gn1", "gp0", "gp1")}
                nodes.update({"nb": w["v(xdut.nb)"], "pb": w["v(xdut.pb)"], "vstore": vs, "gnd": np.zeros_like(vs)})
                stress, where = gate_stress(nodes)
                print(f"gate_stress_v = {stress:.5f}")
                print(f"gate stress worst at {where}", file=sys.stderr)
    except rawmod.RawError as exc:
        rawmod.fail(str(exc))


if __name__ == "__main__":
    main()
