"""Measures that more than one extractor uses (pce.py and pgstate.py both import this module;
neither imports the other).

- The logic state of a signal on VSTORE (PG, RDY): high above HIGH x v(VSTORE), low below
  LOW x v(VSTORE), keeping its state in between (melrect architecture, section 3; review F7).
- gate_stress: the largest gate-drain, gate-source or gate-bulk voltage of the bridge and BBCC
  devices of rect_core (design review M2).
- rdy_falls: falls of RDY after its first rise while VSTORE stays high (design review M9).
- mean_over: the time-average of a trace over a window (pce.py and sleep.py).
"""
import numpy as np

from melrect import raw as rawmod

HIGH = 0.7
LOW = 0.3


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


def mean_over(t, y, t0, t1):
    """Time-average of y over [t0, t1], linear between ngspice's (unequal) points."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise rawmod.RawError(f"window {t0:.4e}..{t1:.4e} s outside the run {t[0]:.4e}..{t[-1]:.4e} s")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return np.trapezoid(yy, tt) / (t1 - t0)
