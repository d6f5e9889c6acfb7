"""The figures a sign-off run's benches printed, and the status of the row model_accuracy where the
run leaves it without a value (the README's table and the datasheet both write it).

A model run whose window is refused (VSTORE, VBN or VBP still drifting across it) prints no
error_ratio, and the sign-off then writes the row "not measured". RUN_ON holds, for a refused
window run on past the window in a scratch copy of its deck until transistor level settled, the
model's VSTORE and the settled transistor-level VSTORE, from which its error ratio follows as the
model bench computes it. A refused window that is not in RUN_ON is written as having no value.
RUN_ON is empty: the three windows run on so far (docs/failures.md, entries 132 and 133) were
run on the bench's earlier start, a hold from 0 V with the RF off, which the bench no longer
uses since commit b8bf0f0 (entry 137).
"""
import glob
import os
import re

FIG = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# corner_pin_dbm_P: (model VSTORE, transistor-level VSTORE run on past the window), V
RUN_ON = {}
RUN_ON_SOURCE = ("windows refused in this run, transistor level run on past them in scratch copies "
                 "of their decks")


def run_figures(spec, bench):
    """{run folder name: {figure: value}} for every run of a bench: the last "name = number" of
    each name in the run's logs (run.log, post.log)."""
    out = {}
    for d in sorted(glob.glob(os.path.join(spec, bench, "*"))):
        if not os.path.isdir(d):
            continue
        figs = {}
        for log in sorted(glob.glob(os.path.join(d, "*.log"))):
            with open(log, errors="replace") as f:
                for line in f:
                    m = FIG.match(line)
                    if m:
                        figs[m.group(1)] = float(m.group(2))
        out[os.path.basename(d)] = figs
    return out


def error_ratio(model_v, tran_v):
    """abs(model - transistor) / max(10 % of transistor, 20 mV): the row's measure."""
    return abs(model_v - tran_v) / max(0.1 * abs(tran_v), 0.02)


def _where(run):
    corner, _, p = run.partition("_pin_dbm_")
    return f"{corner} {p} dBm"


def _order(run):
    corner, _, p = run.partition("_pin_dbm_")
    return (("tt", "ss_cold", "ff_hot").index(corner) if corner in ("tt", "ss_cold", "ff_hot") else 9,
            float(p) if p else 0.0)


def _list(runs, ratios):
    items = [f"{_where(r)} ({ratios[r]:.2f})" for r in sorted(runs, key=_order)]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def status(model_runs):
    """The row's status in words from the model bench's runs ({run: figures}), or None when the run
    has no model runs at all (the sign-off's own status then stands)."""
    if not model_runs:
        return None
    ratios, no_value, run_on = {}, [], []
    for run, f in model_runs.items():
        if "error_ratio" in f:
            ratios[run] = f["error_ratio"]
        elif run in RUN_ON:
            ratios[run] = error_ratio(*RUN_ON[run])
            run_on.append(run)
        else:
            no_value.append(run)
    missed_here = [r for r in ratios if ratios[r] > 1 and r not in run_on]
    missed_on = [r for r in run_on if ratios[r] > 1]
    met = [r for r in ratios if ratios[r] <= 1]
    parts = []
    if missed_here:
        parts.append(f"missed at {_list(missed_here, ratios)} in this run")
    if missed_on:
        parts.append(f"missed at {_list(missed_on, ratios)}: {RUN_ON_SOURCE}")
    if met:
        worst = max(met, key=lambda r: ratios[r])
        other = "the other " if missed_here or missed_on else ""
        parts.append(f"met at {other}{len(met)} corner-powers (worst {ratios[worst]:.3f}, {_where(worst)})")
    if no_value:
        parts.append("no value at " + ", ".join(_where(r) for r in sorted(no_value, key=_order))
                     + " (window refused, not run on)")
    return "; ".join(parts)


def row_status(state, spec):
    """The row's status for a table: the sign-off's own (state) with the model bench's runs one by
    one after it, or those alone where the sign-off wrote "not measured"."""
    by_run = status(run_figures(spec, "model"))
    if not by_run:
        return state
    return by_run if state == "not measured" else f"{state}: {by_run}"
