"""melrect's datasheet (docs/datasheet.md and its plots under docs/plots/), generated from one
sign-off run (melrect architecture, section 9): `signoff run signoff/melrect.toml` and the chain's
`signoff run signoff/melrect_chain.toml` beside it, as `make signoff` runs them.

Reads only what that run left in its folders (build/signoff/melrect and, beside it,
build/signoff/melrect_chain by default; a chain folder that is not there leaves the chain's rows
"not in this run"):
- spec/values.csv and spec/table.md: every row's figure at each corner (and sample), its limit,
  worst place and status;
- the run folders under spec/: the figures that the benches print besides their rows
  ("name = number" in each run's logs: the model bench's vstore_tran_v and vstore_model_v, the
  pg_threshold bench's vref_v, the pg_delay bench's delays, the model charge-up's PG times), and
  clamp_iv.raw for the clamp's I-V.
A figure the run did not leave is written as "not in this run" in the text and left out of its
plot; a missing values.csv or table.md is an error (no datasheet without its run).

    python3 python/melrect/datasheet.py --run build/signoff/melrect --commit COMMIT \
        --command "bash .ci/run (CI run of ...)"
"""
import argparse
import csv
import os
import re
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.model_status import row_status as model_row_status, run_figures  # noqa: E402
from melrect.readme_table import chain_spec_beside, rows as readme_rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEXT = {"tt": "tt, 27 C", "ss_cold": "ss, 0 C, high R and C", "ff_hot": "ff, 70 C, low R and C"}
PIN_DBM = (-12, -10, -8, -6, -4, -2, 0, 2, 4, 5)
RLOAD = 20e3
CHARGE_DBM = (-10, -5, 0)


def read_values(spec, *more):
    """values.csv of spec, and of each further spec folder (the chain's run), in that order."""
    if more:
        return read_values(spec) + [v for m in more for v in read_values(m)]
    path = os.path.join(spec, "values.csv")
    if not os.path.exists(path):
        sys.exit(f"datasheet: {path} is missing: a datasheet needs its run")
    with open(path) as f:
        return list(csv.DictReader(f))


def read_table(spec, *more):
    """table.md's rows of spec, and of each further spec folder (the chain's run), in that order."""
    if more:
        return read_table(spec) + [r for m in more for r in read_table(m)]
    path = os.path.join(spec, "table.md")
    if not os.path.exists(path):
        sys.exit(f"datasheet: {path} is missing: a datasheet needs its run")
    rows = []
    with open(path) as f:
        for line in f:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row",) and not set(cells[0]) <= set("-"):
                rows.append(dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest",
                                      "status"), cells)))
    return rows


def typical(values, row):
    """The row's figure at tt (27 C where the row has temperatures), or None."""
    for v in values:
        if v["row"] == row and v["where"] in ("tt", "tt temp=27"):
            return v["value"]
    return None


def row_names():
    """(name, about, locked) of every row, in readme_table.rows()'s order."""
    return [(r["name"], r.get("about", ""), locked) for r, locked in readme_rows()]


def fmt(x, nd=4):
    try:
        return f"{float(x):.{nd}g}"
    except (TypeError, ValueError):
        return str(x) if x not in (None, "") else "-"


# ---- plots ---------------------------------------------------------------------------------------
def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_harvest(model_runs, out):
    """PCE and VSTORE into 20 kohm against available power, transistor level and model, by corner."""
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    any_point = False
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        pts = []
        for p in PIN_DBM:
            f = model_runs.get(f"{corner}_pin_dbm_{p}", {})
            if "vstore_tran_v" in f:
                pts.append((p, f["vstore_tran_v"], f.get("vstore_model_v"), "error_ratio" in f))
        if not pts:
            continue
        any_point = True
        p = np.array([q[0] for q in pts], float)
        vt = np.array([q[1] for q in pts])
        pav = 1e-3 * 10 ** (p / 10)
        a1.plot(p, vt, "-", color=color, label=f"{corner} transistor")
        a2.plot(p, 100 * vt ** 2 / RLOAD / pav, "-", color=color)
        # filled: a judged window; hollow: refused (VSTORE, VBN or VBP still drifting)
        ok = np.array([q[3] for q in pts])
        for axis, y in ((a1, vt), (a2, 100 * vt ** 2 / RLOAD / pav)):
            axis.plot(p[ok], y[ok], "o", color=color)
            axis.plot(p[~ok], y[~ok], "o", mfc="none", color=color)
        vm = [(q[0], q[2]) for q in pts if q[2] is not None]
        if vm:
            pm = np.array([q[0] for q in vm], float)
            vmv = np.array([q[1] for q in vm])
            a1.plot(pm, vmv, "x--", color=color, label=f"{corner} model")
            a2.plot(pm, 100 * vmv ** 2 / RLOAD / (1e-3 * 10 ** (pm / 10)), "x--", color=color,
                    label=f"{corner} model")
    if not any_point:
        plt.close(fig)
        return False
    a1.set_xlabel("available power (dBm)"); a1.set_ylabel("VSTORE into 20 kohm (V)")
    a2.set_xlabel("available power (dBm)"); a2.set_ylabel("PCE into 20 kohm (%)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


def plot_clamp_iv(spec, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    n = 0
    for corner in CORNERS:
        path = os.path.join(spec, "clamp_iv", corner, "clamp_iv.raw")
        if not os.path.exists(path):
            continue
        t, w = rawmod.read(path, ["v(vs)", "i(vm)"])
        up = (t > 200e-6) & (t < 950e-6)
        ax.semilogy(w["v(vs)"][up], np.maximum(np.abs(w["i(vm)"][up]), 1e-10), label=corner)
        n += 1
    if not n:
        plt.close(fig)
        return False
    ax.set_xlabel("VSTORE (V), rising at 1 V/ms, RDY high"); ax.set_ylabel("clamp current (A)")
    ax.set_ylim(1e-9, 1e-2); ax.grid(alpha=0.3, which="both"); ax.legend(fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


def plot_pg_thresholds(values, out):
    plt = _plt()
    rise, hyst = {}, {}
    for v in values:
        m = re.fullmatch(r"(\w+) temp=(-?\d+)", v["where"])
        if m and v["row"] in ("pg_rise", "pg_hysteresis"):
            (rise if v["row"] == "pg_rise" else hyst)[(m.group(1), int(m.group(2)))] = float(v["value"])
    if not rise:
        return False
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        temps = sorted(t for c, t in rise if c == corner)
        r = [rise[(corner, t)] for t in temps]
        ax.plot(temps, r, "o-", color=color, label=f"{corner} rising")
        if all((corner, t) in hyst for t in temps):
            ax.plot(temps, [rise[(corner, t)] - hyst[(corner, t)] for t in temps], "s--", color=color,
                    label=f"{corner} falling")
    ax.axhline(0.98, color="k", lw=0.6); ax.axhline(1.22, color="k", lw=0.6)
    ax.set_xlabel("temperature (C)"); ax.set_ylabel("PG threshold at VSTORE (V)")
    ax.grid(alpha=0.3); ax.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


def plot_by_corner(points, out, xlabel, ylabel, log=False):
    """One line a corner from points(corner) -> [(x, y)]; False (no file) if no corner has any."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    n = 0
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        pts = sorted(points(corner))
        if pts:
            (ax.loglog if log else ax.plot)([p[0] for p in pts], [p[1] for p in pts], "o-",
                                            color=color, label=corner)
            n += 1
    if not n:
        plt.close(fig)
        return False
    ax.set_xlabel(xlabel); ax.set_ylabel(ylabel)
    ax.grid(alpha=0.3, which="both"); ax.legend(fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


def plot_vref(thr_runs, out):
    return plot_by_corner(
        lambda corner: [(int(m.group(1)), f["vref_v"]) for k, f in thr_runs.items()
                        if (m := re.fullmatch(rf"{corner}_temp_(-?\d+)", k)) and "vref_v" in f],
        out, "temperature (C)", "VREF (V), mean over the PG sweep")


def plot_pg_delay(delay_runs, out):
    return plot_by_corner(
        lambda corner: [(int(m.group(1)), v) for k, v in delay_runs.get(corner, {}).items()
                        if (m := re.fullmatch(r"delay_od(\d+)_us", k))],
        out, "overdrive over 1.10 V (mV)", "PG delay (us)", log=True)


def model_chargeup(workdir):
    """The model's charge-up of 10 nF at -10, -5 and 0 dBm and its cold-start floor, at each corner
    (python/melrect/charge_up.py; the model alone, seconds a run). Returns {corner: {...}}."""
    from melrect import charge_up
    out = {}
    for corner in CORNERS:
        rundir = os.path.join(workdir, corner)
        charge_up.compile_model(ROOT, rundir)
        res = {"curves": {}}
        for pdbm, tag in charge_up.POWERS:
            res[pdbm] = charge_up.charge(ROOT, rundir, corner, pdbm, tag)
            t, w = rawmod.read(os.path.join(rundir, f"charge_{tag}.raw"), ["v(vstore)", "v(pg)"])
            res["curves"][pdbm] = (t, w["v(vstore)"], w["v(pg)"])
        res["floor"] = charge_up.floor_dbm(ROOT, rundir, corner)
        out[corner] = res
    return out


def plot_chargeup(charge, out):
    if not charge:
        return False
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for pdbm, color in zip((-10, -5, 0), ("C0", "C1", "C2")):
        t, vs, pg = charge["tt"]["curves"][pdbm]
        m = t <= 300e-6
        ax.plot(1e6 * t[m], vs[m], color=color, label=f"VSTORE, {pdbm} dBm")
        ax.plot(1e6 * t[m], pg[m], "--", color=color, lw=0.8, label=f"PG, {pdbm} dBm")
    ax.set_xlabel("time from the RF's turn-on (us)"); ax.set_ylabel("V")
    ax.set_title("10 nF store from 0 V, the Verilog-A model, tt", fontsize=8)
    ax.grid(alpha=0.3); ax.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


def chain_beside_model(spec, workdir):
    """The chain bench's transistor run at tt (spec/chain/tt/chain.raw: -5 dBm, 500 pF and the MCU,
    from 0 V) and the model in the same load over the same time (charge_up.chain_model). Returns
    {"tran": (t, vstore, pg), "model": (t, vstore, pg)} or {} when the run left no chain raw file."""
    path = os.path.join(spec, "chain", "tt", "chain.raw")
    if not os.path.exists(path):
        return {}
    from melrect import charge_up
    t, w = rawmod.read(path, ["v(vstore)", "v(pg)"])
    rundir = os.path.join(workdir, "tt")
    charge_up.compile_model(ROOT, rundir)
    return {"tran": (t, w["v(vstore)"], w["v(pg)"]),
            "model": charge_up.chain_model(ROOT, rundir, "tt", float(t[-1]))}


def pg_rise(t, vs, pg):
    """PG's first rise, read as charge_up.charge reads it (measures.HIGH of VSTORE)."""
    from melrect.measures import HIGH
    k = np.nonzero((pg > HIGH * vs) & (vs > 0.3))[0]
    return (float(t[k[0]]), float(vs[k[0]])) if len(k) else (None, None)


def plot_chain(chain, out):
    if not chain:
        return False
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for key, style, label in (("tran", "-", "transistor level (chain bench)"), ("model", "--", "model")):
        t, vs, pg = chain[key]
        ax.plot(1e6 * t, vs, style, color="C0", lw=1, label=f"VSTORE, {label}")
        ax.plot(1e6 * t, pg, style, color="C3", lw=0.8, label=f"PG, {label}")
    ax.set_xlabel("time from the RF's turn-on (us)"); ax.set_ylabel("V")
    ax.set_title("-5 dBm into 500 pF and the MCU from 0 V, tt", fontsize=8)
    ax.grid(alpha=0.3); ax.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


# ---- the harvest I-V against the clamp's draw (review R4) ----------------------------------------
CARD_HARVEST = re.compile(r"^\* harvest at ([-+0-9.]+) dBm: isc ([0-9.eE+-]+) uA, voc ([0-9.eE+-]+) V, "
                          r"n ([0-9.eE+-]+)\s*$", re.M)
CARD_PARAM = re.compile(r"^\+ ([a-z_0-9]+)=([-+0-9.eE]+)\s*$", re.M)


def read_card(corner, model_dir=None):
    """The fitted card of one corner (model/melrect_CORNER.inc, written by fit_model.py): the
    transistor harvest at each fitted power (its comment lines: isc, voc and n of the law
    i = isc (1 - (V/voc)^n), fitted on model_fit's forced-VSTORE staircase of rect_core behind the
    match) and the .model parameters. A card without them is an error."""
    path = os.path.join(model_dir or os.path.join(ROOT, "model"), f"melrect_{corner}.inc")
    text = open(path).read()
    harvest = [(float(p), float(i) * 1e-6, float(v), float(n)) for p, i, v, n in CARD_HARVEST.findall(text)]
    params = {k: float(v) for k, v in CARD_PARAM.findall(text)}
    missing = [k for k in ("vk0", "g0", "vs0", "vk1", "g1", "vs1", "iq", "vrdy", "vrise") if k not in params]
    if not harvest or missing:
        raise SystemExit(f"datasheet: {path}: no harvest lines or missing {missing}")
    return harvest, params


def harvest_i(v, isc, voc, n):
    """The fitted transistor harvest into a rail at v (A); negative past voc."""
    return isc * (1.0 - (np.maximum(v, 0.0) / voc) ** n)


def clamp_draw(v, params, rdy):
    """The clamp's current before (rdy 0) or after (rdy 1) RDY plus the reference's iq (model/melrect.va)."""
    k = "1" if rdy else "0"
    u = (v - params["vk" + k]) / params["vs" + k]
    return params["g" + k] * params["vs" + k] * np.logaddexp(0.0, u) + params["iq"]


def harvest_margins(model_dir=None):
    """{corner: [(pdbm, harvest at vrdy, draw before RDY at vrdy, harvest at vrise, draw after RDY at
    vrise)]}: whether each fitted power can lift the rail to RDY against the clamp's draw before
    RDY, and on to PG's rise against its draw after RDY (a cold start with no load)."""
    out = {}
    for corner in CORNERS:
        harvest, q = read_card(corner, model_dir)
        rows = []
        for p, isc, voc, n in harvest:
            rows.append((p, harvest_i(q["vrdy"], isc, voc, n), clamp_draw(q["vrdy"], q, 0),
                         harvest_i(q["vrise"], isc, voc, n), clamp_draw(q["vrise"], q, 1)))
        out[corner] = (rows, q)
    return out


def plot_harvest_iv(model_dir, out):
    plt = _plt()
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.0), sharey=True)
    for ax, corner in zip(axes, CORNERS):
        harvest, q = read_card(corner, model_dir)
        v = np.linspace(0.0, 1.6, 321)
        for (p, isc, voc, n), color in zip(harvest, ("C0", "C1", "C2", "C3", "C4", "C5")):
            i = harvest_i(v, isc, voc, n)
            ax.semilogy(v[i > 0], i[i > 0], color=color, lw=1, label=f"{p:+.1f} dBm")
        ax.semilogy(v, clamp_draw(v, q, 0), "k--", lw=1, label="clamp before RDY + iq")
        ax.semilogy(v, clamp_draw(v, q, 1), "k:", lw=1, label="clamp after RDY + iq")
        ax.axvline(q["vrdy"], color="grey", lw=0.6); ax.axvline(q["vrise"], color="grey", lw=0.6)
        ax.set_title(corner, fontsize=8); ax.set_xlabel("VSTORE (V)")
        ax.set_ylim(1e-7, 3e-3); ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("current (A)"); axes[0].legend(fontsize=5)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)
    return True


# ---- the document --------------------------------------------------------------------------------
def match_values():
    text = open(os.path.join(ROOT, "spice", "match.spice")).read()
    lm = re.search(r"^L1 \S+ \S+ (\S+)", text, re.M).group(1)
    rm = re.search(r"^R1 \S+ \S+ (\S+)", text, re.M).group(1)
    cm = re.search(r"^CM \S+ \S+ (\S+)", text, re.M).group(1)
    return lm, rm, cm


def document(args, spec, plots, charge, chain=None, chain_spec=None):
    more = (chain_spec,) if chain_spec else ()
    values = read_values(spec, *more)
    table = read_table(spec, *more)
    names = row_names()
    by_about = {r["about"]: r for r in table}
    lm, rm, cm = match_values()
    out = []
    w = out.append
    w("# melrect datasheet")
    w("")
    w(f"Generated by python/melrect/datasheet.py (`make datasheet`) from the sign-off run "
      f"`{args.command}` of commit {args.commit}: its spec/values.csv and spec/table.md "
      f"(melrect's{' and the chain configuration' + chr(39) + 's' if chain_spec else ''}) and the "
      "figures its benches printed. Do not edit by hand; rerun the generator on a new run.")
    w("")
    w("## What melrect is")
    w("")
    w("A 915 MHz RF energy-harvesting front end for a batteryless MCU in SKY130: a differential-drive "
      "CMOS bridge rectifier (nfet_01v8_lvt in deep n-well, pfet_01v8_lvt) with a bulk-biasing control "
      "circuit, a linear shunt clamp of the storage rail VSTORE whose knee follows a nanoamp reference, "
      "that reference (a self-biased beta multiplier with its ready signal RDY), and a power-good "
      "detector (a continuous-time hysteretic comparator) that tells the MCU when VSTORE can run it. "
      "The rectifier core is drawn and extracted (capacitance); the other blocks are simulated from "
      "their hand-written netlists.")
    w("")
    w("melrect has no clocked logic: RDY's latch and PG's gating are transistor level in the "
      "reference and the detector, so there is no synthesis or place-and-route flow.")
    w("")
    w("## Pins")
    w("")
    w("| Pin | Direction | Function |")
    w("|---|---|---|")
    w("| RFP, RFN | in | RF input, differential, from the board's L-match; DC-blocked on chip |")
    w("| VSTORE | out | rectified storage rail; the board's store capacitor and the MCU's supply |")
    w("| PG | out | power good, a logic level on VSTORE: high once VSTORE passes the rising threshold, low below the falling one; low until the reference is ready, and again from a brown-out (VSTORE under the reference's minimum, or the reference found carrying no current, as after a fast outage to 0 V) until it is ready again |")
    w("| GND | - | ground and substrate |")
    w("")
    w("## Operating conditions")
    w("")
    w("| Quantity | Range |")
    w("|---|---|")
    w("| frequency | 915 MHz |")
    w("| available power | -12 to +5 dBm (from a 50 ohm source through the board match) |")
    w("| corners judged | " + "; ".join(f"{c} ({CORNER_TEXT[c]})" for c in CORNERS) + " |")
    w("| VSTORE | 0 to the clamp's knee (about 1.5 V); every device is a 1.8 V device |")
    w("")
    w("## Application circuit")
    w("")
    w("A lumped differential L-match on the board (spice/match.spice): a series inductor of "
      f"{lm}H in each leg with its loss ({rm} ohm, Q = 30), and {cm}F across RFP and RFN, tuned at tt "
      "with the extracted core. The store on VSTORE is the board's (500 pF in the chain bench; the "
      "model's charge-up uses 10 nF); the chip adds about 40 pF of its own.")
    w("")
    w("## Specification table")
    w("")
    w("Every row of the sign-off at every corner it names: its limit, worst figure and where, and the "
      "typical figure (tt, 27 C). Status as the sign-off printed it; its \"on the schematic\" means "
      "that not every cell of the run is drawn: rect_core is simulated from its extracted layout, "
      "the clamp, the reference and the detector from their netlists. (own) marks the project's own "
      "rows, beside the specification's.")
    w("")
    w("| Row | What | Limit | Worst | Where | Typical | Status |")
    w("|---|---|---|---|---|---|---|")
    for name, about, locked in names:
        r = by_about.get(about)
        if r is None:
            w(f"| {name} | {about} | - | not in this run | - | - | not run |")
            continue
        unit = f" {r['unit']}" if r["unit"] else ""
        state = r["status"]
        if name == "model_accuracy":
            state = model_row_status(state, spec)
        w(f"| {name}{'' if locked else ' (own)'} | {about} | {r['limit']}{unit} | {r['worst']}{unit} | "
          f"{r['where'] or '-'} | {fmt(typical(values, name))} | {state} |")
    w("")
    w("## Cold start (the Verilog-A model)")
    w("")
    if not charge:
        w("Not made in this generation (--no-model).")
    else:
        w("From a cold start (0 V) into a 10 nF store, the model of this commit (model/melrect.va with "
          "model/melrect_CORNER.inc: its harvest fitted on the project's transistor runs of the core "
          "behind the match, its clamp before RDY on the clamp's runs), run by this generator "
          "(python/melrect/charge_up.py): the time to PG's rise, and the lowest available power at "
          "which PG rises within 20 ms (bisection to 0.25 dB). The model is judged against transistor "
          "level by the row model_accuracy (table above) into 20 kohm, not at these loads.")
        w("")
        w("| Corner | PG at -10 dBm | PG at -5 dBm | PG at 0 dBm | Lowest cold-start power |")
        w("|---|---|---|---|---|")
        for corner in CORNERS:
            c = charge[corner]
            cells = []
            for p in (-10, -5, 0):
                t_rise, _, v_end = c[p]
                cells.append(f"{t_rise * 1e6:.0f} us" if t_rise is not None else
                             f"none in 20 ms (VSTORE {v_end:.3f} V)")
            fl = c["floor"]
            cells.append("above -4 dBm" if fl is None else f"{fl[0]:.2f} dBm")
            w(f"| {corner} | " + " | ".join(cells) + " |")
        w("")
    if chain:
        (tt_, tv, _), (mt, mv, _) = chain["tran"], chain["model"]
        rt, rv = pg_rise(*chain["tran"])
        rm, vm = pg_rise(*chain["model"])
        f = lambda r, v: "never" if r is None else f"{r * 1e6:.1f} us (VSTORE {v:.3f} V)"  # noqa: E731
        w("The model beside transistor level, once: the chain bench's run at tt of this sign-off run "
          "(-5 dBm, the 500 pF board store and the MCU model, from 0 V) and the model in the same load "
          f"over the same {tt_[-1] * 1e6:.1f} us (plot ds_chain below). PG rises at {f(rt, rv)} in the "
          f"transistor run and at {f(rm, vm)} in the model's; VSTORE at the end {tv[-1]:.3f} V and "
          f"{mv[-1]:.3f} V.")
        w("")
    w("## Cold start (transistor level: the harvest against the clamp's draw)")
    w("")
    margins = harvest_margins(args.model_dir)
    w("The rectifier's harvest at each fitted power (rect_core behind the board match, VSTORE forced "
      "up a staircase: the transistor runs of tb/model_fit.sp, fitted as isc (1 - (V/voc)^n) in "
      "model/melrect_CORNER.inc) against what the clamp, the reference and the detector draw (the core's "
      "own draw is in the harvest): before RDY the clamp's start-up stacks, after it the clamp's loop, "
      "each plus the reference and detector's iq (tb/model_fit_dc.sp's transistor runs, fitted). A cold "
      "start reaches RDY where the harvest exceeds the draw before RDY "
      "at RDY's level, and PG where it exceeds the draw after RDY at PG's rising threshold. Currents in "
      "uA; the card's commit is named in its header. The plot below (ds_harvest_iv) shows the same "
      "laws over VSTORE.")
    w("")
    w("| Corner | Power | Harvest at RDY's level | Draw before RDY | Harvest at PG's rise | Draw after RDY | Reaches |")
    w("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        rows, q = margins[corner]
        voc_of = {p: voc for p, _, voc, _ in read_card(corner, args.model_dir)[0]}
        for p, h0, d0, h1, d1 in rows:
            reach = "PG" if (h0 > d0 and h1 > d1) else ("RDY only" if h0 > d0 else "neither")
            cell = lambda h, v: (f"{1e6 * h:.1f} (at {v:.3f} V)" if h > 0 else  # noqa: E731
                                 f"none (open-circuit {voc_of[p]:.3f} V)")
            w(f"| {corner} | {p:+.1f} dBm | {cell(h0, q['vrdy'])} | {1e6 * d0:.2f} | "
              f"{cell(h1, q['vrise'])} | {1e6 * d1:.2f} | {reach} |")
    w("")
    w("With no RF the core draws more than the column \"Draw after RDY\": the bridge free-runs, and at "
      "ff_hot its pfets leak. Size a store's hold time on the whole chip's draw, not on this column.")
    w("")
    w("## Curves")
    w("")
    captions = {
        "harvest": "VSTORE and PCE into 20 kohm against available power at three corners: transistor "
                   "level (the model bench's vstore_tran_v, whole chip behind the board match; filled "
                   "where its window was judged, hollow where it was refused because VSTORE, VBN or "
                   "VBP still drifted) and the Verilog-A model (vstore_model_v, crosses).",
        "clamp_iv": "The clamp's current against VSTORE with the reference running (clamp_iv bench, "
                    "quasi-static rising sweep).",
        "pg_thresholds": "PG's rising and falling thresholds at the nine corner-temperature points "
                         "(rows pg_rise and pg_hysteresis; falling = rising - hysteresis).",
        "vref": "VREF against temperature (the pg_threshold bench's mean VREF over its sweep).",
        "pg_delay": "PG's delay after a step of VSTORE to 1.10 V + overdrive, RDY high (pg_delay bench).",
        "chargeup": "The Verilog-A model's charge-up of a 10 nF store from 0 V to PG's rise.",
        "chain": "The chain bench's transistor run at tt (-5 dBm, 500 pF, the MCU; solid) and the "
                 "Verilog-A model in the same load (dashed).",
        "harvest_iv": "The transistor harvest at the six fitted powers (model/melrect_CORNER.inc's fits of "
                      "tb/model_fit.sp) against the clamp's draw before and after RDY plus iq; grey lines "
                      "at RDY's level and PG's rising threshold.",
        "layout": "The drawn rectifier core (layout/rect_core.py; drawn by `make plots` with KLayout).",
    }
    for key, path in plots:
        rel = os.path.relpath(path, os.path.join(ROOT, "docs"))
        if os.path.exists(path):
            w(f"![{key}]({rel})")
            w("")
            w(captions[key])
        else:
            w(f"{captions[key]} Not in this run: no plot.")
        w("")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "melrect"))
    ap.add_argument("--chain-run", default=None,
                    help="the chain's run folder (default: melrect_chain beside --run, if it is there)")
    ap.add_argument("--commit", required=True, help="the commit the run was made on")
    ap.add_argument("--command", required=True, help="the command that made the run")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    ap.add_argument("--plots", default=os.path.join(ROOT, "docs", "plots"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "datasheet"),
                    help="where the model's charge-up runs are made")
    ap.add_argument("--model-dir", default=os.path.join(ROOT, "model"),
                    help="where the fitted cards melrect_CORNER.inc are")
    ap.add_argument("--no-model", action="store_true",
                    help="leave out the model's charge-up runs (tests without openvaf)")
    args = ap.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    chain_spec = os.path.join(args.chain_run, "spec") if args.chain_run else chain_spec_beside(args.run)
    if args.chain_run is None and not os.path.isdir(chain_spec):
        chain_spec = None  # no chain run beside this one: its rows are "not in this run"
    more = (chain_spec,) if chain_spec else ()
    read_values(spec, *more), read_table(spec, *more)  # all must be there before anything is drawn
    os.makedirs(args.plots, exist_ok=True)
    p = lambda n: os.path.join(args.plots, f"ds_{n}.png")  # noqa: E731
    charge = model_chargeup(os.path.join(args.work, "charge_up")) if not args.no_model else {}
    chain = chain_beside_model(chain_spec, os.path.join(args.work, "chain")) \
        if chain_spec and not args.no_model else {}
    plots = []
    for key, fn, arg in (("harvest", plot_harvest, run_figures(spec, "model")),
                         ("clamp_iv", plot_clamp_iv, spec),
                         ("pg_thresholds", plot_pg_thresholds, read_values(spec)),
                         ("vref", plot_vref, run_figures(spec, "pg_threshold")),
                         ("pg_delay", plot_pg_delay, run_figures(spec, "pg_delay")),
                         ("chargeup", plot_chargeup, charge),
                         ("chain", plot_chain, chain),
                         ("harvest_iv", plot_harvest_iv, args.model_dir)):
        if not fn(arg, p(key)) and os.path.exists(p(key)):
            os.remove(p(key))  # a stale plot from another run is not this run's
        plots.append((key, p(key)))
    plots.append(("layout", os.path.join(args.plots, "rect_core_layout.png")))
    text = document(args, spec, plots, charge, chain, chain_spec)
    with open(args.out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {args.out} and {sum(os.path.exists(q) for _, q in plots)} plots")


if __name__ == "__main__":
    main()
