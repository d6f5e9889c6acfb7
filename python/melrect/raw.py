"""Read ngspice raw files into numpy arrays.

spicelib's RawRead parses the file and refuses a binary file whose data is shorter than its
header says (a run that was cut off). A missing trace is an error, never a zero.
"""
import os
import sys

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file or trace that can't give a figure."""


def run_path(name):
    """A raw file named relative to the run folder ($SIGNOFF_DIR) where signoff sets one."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read(path, names):
    """Return (time, {name: wave}) for the traces asked, names as ngspice writes them (v(xdut.a))."""
    if not os.path.exists(path):
        raise RawError(f"{path}: no raw file; the simulation wrote none")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        have = {n.lower(): n for n in raw.get_trace_names()}
        missing = [n for n in names if n.lower() not in have]
        if missing:
            raise RawError(f"{path}: no trace {', '.join(missing)}; it has {sorted(have)}")
        t = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        out = {n: np.asarray(raw.get_trace(have[n.lower()]).get_wave(), dtype=float) for n in names}
    except RawError:
        raise
    except Exception as exc:  # spicelib raises several kinds, some only when the data is read
        raise RawError(f"{path}: unreadable raw file ({exc})") from exc
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise RawError(f"{path}: time axis empty or not increasing")
    return t, out


def fail(msg):
    """Print a clear error and leave with a non-zero code: a figure is never made up."""
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(2)
