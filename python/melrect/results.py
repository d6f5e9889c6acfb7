"""Print the results table of `make sim`: for each `signoff sim` folder given, the rows it judged
(spec/values.csv) and every figure its runs printed ("name = number" in each run's log, and in
run.log of the post script), with the corner it came from. Reads only what signoff left."""
import csv
import glob
import os
import re
import sys

FIG = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# A bench's figures carry their unit in the name (vstore_v, iq_na, pce_pct...) or are counts;
# other names in a log are the deck's intermediate measures.
UNIT = re.compile(r"_(v|mv|na|ua|ma|us|pct|db|ratio)$|^(edges|spurious_edges|pg_edges|pg_rises|rdy_falls)$")


def figures(folder):
    out = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "*.log"))):
        bench, where = log.split(os.sep)[-3:-1]
        seen = {}
        with open(log, errors="replace") as f:
            for line in f:
                m = FIG.match(line)
                if m and UNIT.search(m.group(1)):
                    seen[m.group(1)] = m.group(2)
        out += [(bench, where, k, v) for k, v in seen.items()]
    return out


def main(folders):
    if not folders:
        sys.exit("usage: results.py build/signoff/melrect.sim.BENCH ...")
    bad = 0
    print("| bench | where | figure | value |")
    print("|---|---|---|---|")
    for d in folders:
        figs = figures(d)
        if not figs:
            print(f"| {os.path.basename(d)} | - | no figure: the run failed or did not run | - |")
            bad += 1
        for bench, where, k, v in figs:
            print(f"| {bench} | {where} | {k} | {v} |")
    print()
    print("| row | where | value | unit |")
    print("|---|---|---|---|")
    for d in folders:
        path = os.path.join(d, "spec", "values.csv")
        if not os.path.exists(path):
            continue
        with open(path) as f:
            for r in csv.DictReader(f):
                print(f"| {r['row']} | {r['where']} | {r['value']} | {r['unit']} |")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BrokenPipeError:
        pass
