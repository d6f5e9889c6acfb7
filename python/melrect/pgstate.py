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

ARM_V = 0.9
DISARM_V = 0.6
HIGH = 0.7
LOW = 0.3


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


def rdy_falls(t, vs, rdy, v_min=1.0):
    """Falls of a logic signal on VSTORE (RDY) after its first rise while VSTORE stays >= v_min
    (design review M9). High above 0.7 v(VSTORE), low below 0.3 v(VSTORE), memory in between."""
    state, risen, falls = False, False, 0
    for i in range(len(t)):
        if vs[i] <= 0:
            continue
        if not state and rdy[i] > HIGH * vs[i]:
            state, risen = True, True
        elif state and rdy[i] < LOW * vs[i]:
            state = False
            if risen and vs[i] >= v_min:
                falls += 1
    if not risen:
        raise rawmod.RawError("RDY never rose")
    return falls


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    ap.add_argument("--vstore", default="v(vstore)")
    ap.add_argument("--pg", default="v(pg)")
    ap.add_argument("--mode", choices=["threshold", "ramp", "burst", "edges"], default="threshold",
                    help="threshold: rise_v fall_v hyst_v edges; ramp: rise_us vstore_at_rise_v; "
                         "burst: spurious_edges; edges: pg_edges, pg_rises and vstore_at_pg_v")
    ap.add_argument("--min-rise-v", type=float, default=0.98,
                    help="burst mode: a first rise below this counts as a spurious edge")
    ap.add_argument("--rdy", help="also print rdy_falls of this trace (e.g. v(xdut.rdy))")
    args = ap.parse_args(argv)
    try:
        t, w = rawmod.read(rawmod.run_path(args.raw),
                           [args.vstore, args.pg] + ([args.rdy] if args.rdy else []))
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
                raise rawmod.RawError("PG never rose while judged")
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
    except rawmod.RawError as exc:
        rawmod.fail(str(exc))


if __name__ == "__main__":
    main()
