"""Run minutes by bench of one sign-off run, for the README's run-time table (review R5).

Each run of a deck is one ngspice on one core (`set num_threads=1`), so its wall time is its
core-minutes where no more runs share the machine than it has cores; beyond that a run's wall
time also counts its waits for a core, so the table says "run minutes (wall)". A run's time is
read from its folder under build/signoff/NAME/spec/BENCH/RUN/: from the time its command file
(run.log.cmd, or command.log.cmd for a command bench) was written to the last write of its log,
post log or command log. Prints a Markdown table: bench, runs, minutes in all, the longest run
and where; several spec folders (melrect's and the chain's, run side by side by `make signoff`)
add up in one table. A run folder without those files is named on stderr and makes the exit
non-zero.
"""
import argparse
import os
import sys
from pathlib import Path


def run_minutes(folder):
    # a deck's run: run.log.cmd, run.log (and post.log); a command bench's: command.log.cmd, command.log
    cmds = [folder / n for n in ("run.log.cmd", "command.log.cmd") if (folder / n).exists()]
    ends = [folder / n for n in ("run.log", "post.log", "command.log") if (folder / n).exists()]
    if not cmds or not ends:
        return None
    return (max(os.path.getmtime(p) for p in ends) - min(os.path.getmtime(p) for p in cmds)) / 60.0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec", nargs="*", default=["build/signoff/melrect/spec"],
                    help="the spec folders of a sign-off run")
    args = ap.parse_args(argv)
    roots = [Path(s) for s in args.spec]
    for root in roots:
        if not root.is_dir():
            sys.exit(f"runtimes: no folder {root}")
    rows, missing = [], []
    for bench in sorted((p for root in roots for p in root.iterdir() if p.is_dir()), key=lambda p: p.name):
        runs = {}
        for cmd in sorted(list(bench.rglob("run.log.cmd")) + list(bench.rglob("command.log.cmd"))):
            m = run_minutes(cmd.parent)
            if m is None:
                missing.append(str(cmd.parent))
            else:
                runs[str(cmd.parent.relative_to(bench))] = m
        if runs:
            where, longest = max(runs.items(), key=lambda kv: kv[1])
            rows.append((bench.name, len(runs), sum(runs.values()), longest, where))
    print("| Bench | Runs | Run minutes (wall) | Longest run (min) | Where |")
    print("|---|---|---|---|---|")
    for name, n, total, longest, where in sorted(rows, key=lambda r: -r[2]):
        print(f"| {name} | {n} | {total:.1f} | {longest:.1f} | {where} |")
    print(f"| all | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | | |")
    for m in missing:
        print(f"runtimes: no start or end time in {m}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
