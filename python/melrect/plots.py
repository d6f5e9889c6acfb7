"""The datasheet's plots, drawn from the raw files that `signoff sim` leaves in build/signoff.

    chain RAW PNG   VSTORE and PG against time in the chain bench (cold start at -5 dBm)

Generated PNGs are committed with this generator; each names its run in its title."""
import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw  # noqa: E402


def chain(raw_path, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, w = raw.read(raw_path, ["v(vstore)", "v(pg)"])
    fig, ax = plt.subplots(figsize=(7, 3.2))
    ax.plot(1e6 * t, w["v(vstore)"], label="VSTORE")
    ax.plot(1e6 * t, w["v(pg)"], label="PG", alpha=0.8)
    ax.axhline(1.40, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["chain"])
    ap.add_argument("raw")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    try:
        chain(a.raw, a.png, a.title)
    except raw.RawError as exc:
        raw.fail(str(exc))


if __name__ == "__main__":
    main()
