"""The README's table of results, from what a `signoff run` (or `signoff sim`) left:
spec/values.csv (each row's figure at each corner and sample) and spec/table.md (its limit,
worst figure, place and status), read together with the rows of signoff/melrect.toml, the
locked limits file it includes and signoff/melrect_chain.toml. The chain's run is the folder
melrect_chain beside the one given, where it is there (`make signoff` runs both). Prints
markdown; names the run it was made from.

    python3 python/melrect/readme_table.py build/signoff/melrect "signoff run signoff/melrect.toml" COMMIT
"""
import csv
import os
import sys
import tomllib

if __package__ in (None, ""):  # run as a script
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect.model_status import row_status as model_row_status  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def rows():
    """(row, locked) of every row, row as its TOML table: the locked limits file's, melrect.toml's
    own, then the chain configuration's (signoff/melrect_chain.toml). The datasheet reads these too."""
    with open(os.path.join(ROOT, "signoff", "melrect.toml"), "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(ROOT, cfg["include"]), "rb") as f:
        locked = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "melrect_chain.toml"), "rb") as f:
        chain = tomllib.load(f)
    return [(r, True) for r in locked["spec"]] + \
        [(r, False) for r in cfg.get("spec", []) + chain.get("spec", [])]


def limit(r):
    unit = r.get("unit", "")
    if "min" in r and "max" in r:
        return f"{r['min']} to {r['max']} {unit}".strip()
    if "min" in r:
        return f">= {r['min']} {unit}".strip()
    return f"<= {r['max']} {unit}".strip()


def chain_spec_beside(folder):
    """The spec folder of the chain's run beside a melrect run folder (make signoff runs both)."""
    return os.path.join(os.path.dirname(os.path.abspath(folder)), "melrect_chain", "spec")


def main(folder, command, commit):
    spec = os.path.join(folder, "spec")
    chain_spec = chain_spec_beside(folder)
    values = {}
    status = {}
    for sp in [spec] + ([chain_spec] if os.path.isdir(chain_spec) else []):
        vpath = os.path.join(sp, "values.csv")
        if not os.path.exists(vpath):
            sys.exit(f"error: {vpath} is missing: no run to tabulate")
        with open(vpath) as f:
            for v in csv.DictReader(f):
                values.setdefault(v["row"], []).append(v)
        with open(os.path.join(sp, "table.md")) as f:
            for line in f:
                cells = [c.strip() for c in line.strip().strip("|").split("|")]
                if len(cells) == 8 and cells[0] not in ("Row", "---"):
                    status[cells[0]] = cells
    print(f"Made by `{command}` at commit {commit}; corners tt (27 C), ss_cold (0 C), ff_hot "
          f"(70 C) as the specification's limits file gives them; mismatch rows over 30 samples.\n")
    print("| Row | Kind | Limit | tt figure | Worst figure (where) | Status |")
    print("|---|---|---|---|---|---|")
    for r, is_locked in rows():
        name = r["name"]
        kind = "specification" + (" (stretch)" if r.get("stretch") else "") if is_locked else "own"
        vs = values.get(name, [])
        nominal = [v for v in vs if v["where"].split()[0] == "tt" and "sample" not in v["where"]]
        tt = [v["value"] for v in nominal if v["where"] in ("tt", "tt temp=27")] or \
             [v["value"] for v in nominal]
        st = status.get(r.get("about", ""), None)
        worst = f"{st[2]} ({st[4]})" if st and st[2] else "-"
        state = st[7] if st else "not run"
        if name == "model_accuracy":
            state = model_row_status(state, spec)
        print(f"| {name} | {kind} | {limit(r)} | {tt[0] if tt else '-'} | {worst} | {state} |")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
