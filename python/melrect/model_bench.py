"""The model bench (command bench `model`, row model_accuracy; architecture section 3, review R9, R10).

One run a corner and available power (signoff sets SIGNOFF_CORNER and SIGNOFF_PIN_DBM and starts
it in the project's root; it works in SIGNOFF_DIR):

1. compile model/melrect.va with openvaf into the run folder;
2. the model alone (model/melrect_CORNER.inc): PIN at the power, 20 kohm and 20 pF on VSTORE,
   from 0 V until it has settled; its VSTORE is vstore_model_v;
3. transistor level: the whole top (spice/melrect.spice) behind the board match and the source of
   tb/lib/rfenv.spice, into the same 20 kohm and 20 pF. VSTORE is held at vstore_model_v through
   0.1 S and the run starts from the operating point under that hold with the RF off: the state
   that a hold with the RF off settles to (review R5's held start, with the reference settled;
   a 35 us hold still left the clamp's loop settling, docs/failures.md, entry 137). The source
   comes on under the hold 20 ns in (every step at most 55 ps from the start), and the hold is
   released over 2 us (its conductance falls geometrically from 0.1 S to 1 uS, then to 0), so
   that VSTORE is never pushed and the clamp's fast path does not fire (R9). The run goes on for
   >= 3 time constants (20 kohm x the store) after the release; it is judged over its last
   1 us, counted only if VSTORE, VBN and VBP each drift < 0.5 % across that window (R10) and
   neither the clamp's fast path (k2b low) nor its backstop (bkb low) is on in it while RDY is
   high (before RDY both feet are on by RDY itself, and k2b reads low with the reference off, so
   it says nothing then).

Prints error_ratio (the worst over the window of abs(model - transistor) / max(10 % of
transistor, 20 mV)), vstore_tran_v (the window's mean) and vstore_model_v. Exits non-zero when a
simulation fails, and prints no error_ratio when the window is refused.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

if __package__ in (None, ""):  # run as a script by the bench's command
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from melrect import raw as rawmod  # noqa: E402
from melrect.pce import DRIFT_MAX, mean_over, steady_drift  # noqa: E402

FREQ = 915e6
RLOAD = 20e3
CLOAD = 0.0           # no board capacitor: the store is the chip's own (row model_accuracy: "into
                      # 20 kohm"); with sensitivity's 20 pF the run needs 1.2 us more (R10's cost)
C_CHIP = 45e-12       # the top's own store CL (cap_mim 2 x 100 x 100 um, ~41 pF), wells, bridge
TAU = RLOAD * (CLOAD + C_CHIP)
T_ON = 40e-9          # the source's turn-on ends here (a 20 ns ramp from the operating point)
T_RF = 1.5e-6         # RF on under the full hold before the release starts, while the core's bias
                      # (VBN, VBP) settles: with 0.1 us, at -6 dBm (tt) VBN rose 0.137 -> 0.27 V
                      # over ~2 us after the release had begun, VSTORE dipped 40 mV, and VBN still
                      # drifted 1.1 % in the window (docs/failures.md, entry 76)
T_RF_LOW = 4e-6       # the same where the model's RDY stays low (VSTORE under the reference's
                      # minimum, -12 and -10 dBm): the core's VBN took ~5 us to settle after the
                      # RF's turn-on at -12 dBm, tt (docs/failures.md, entry 71)
T_MAX = 55e-12        # the largest step (R10: 55 ps, 20 points a period), as the chain's
T_RELEASE = 2e-6      # the release (R9: >= 2 us)
T_AFTER = 3.2 * TAU   # after the release: >= 3 time constants (R10)
T_WINDOW = 1e-6       # judged over the last 1 us (915 whole periods)
NAMES = ["v(vstore)", "v(xdut.rdy)", "v(xdut.xcore.vbn)", "v(xdut.xcore.vbp)",
         "v(xdut.xclamp.k2b)", "v(xdut.xclamp.bkb)"]


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        rawmod.fail(f"{name} is not set: the model bench runs under `signoff sim`")
    return v


def run(cmd, log, cwd):
    t0 = time.time()
    with open(os.path.join(cwd, log), "w") as fh:
        st = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
    text = open(os.path.join(cwd, log)).read()
    bad = st.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.I | re.M) \
        or "simulation(s) aborted" in text or "timestep too small" in text
    if bad:
        print(text[-3000:], file=sys.stderr)
        rawmod.fail(f"{' '.join(cmd)} failed (log {log})")
    return time.time() - t0


def model_card(root, corner):
    path = os.path.join(root, "model", f"melrect_{corner}.inc")
    if not os.path.exists(path):
        rawmod.fail(f"{path}: no model parameters for corner {corner} (make model-fit)")
    return path


def model_deck(root, corner, pdbm):
    """The model alone into 20 kohm and 20 pF, from 0 V; long enough for RDY and PG."""
    return f"""* model bench: the Verilog-A model alone at {pdbm} dBm, corner {corner}
.include {model_card(root, corner)}
VPIN pin 0 {pdbm}
NDUT vstore pg 0 pin melrect_m
RL vstore 0 {RLOAD}
CL vstore 0 {CLOAD + 1e-15}
.control
pre_osdi melrect.osdi
tran 50n 300u 0 50n
write model_only.raw
.endc
.end
"""


def tran_deck(root, pdbm, vhold, t_on, t_rf, t_end):
    """The whole top held at vhold from its operating point; the source on at t_on, the hold
    released from t_on + t_rf over T_RELEASE; every step <= T_MAX."""
    vpk = math.sqrt(0.4 * 10 ** (pdbm / 10.0))
    t_rel = t_on + t_rf
    t_rel_end = t_rel + T_RELEASE
    saves = ("v(vstore) v(xdut.rdy) v(xdut.xcore.vbn) v(xdut.xcore.vbp) "
             "v(xdut.xclamp.k2b) v(xdut.xclamp.bkb) v(xdut.xclamp.fga)")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    return f"""* model bench: transistor level at {pdbm} dBm, held at the model's {vhold:.5f} V
.include {header}
.include {netlist}
.include {root}/spice/melrect.spice
.include {root}/spice/match.spice
.include {root}/tb/lib/rfenv.spice
.include {root}/tb/lib/loads.spice
XSRC sp sn env rfenv
XMATCH sp sn rfp rfn match
XDUT rfp rfn vstore pg 0 melrect
XLOAD vstore 0 rcload r={RLOAD} c={CLOAD + 1e-15}
* the source: off until {t_on * 1e6:.3f} us, on over 20 ns (peak {vpk:.5f} V)
VENV env 0 PWL(0 0 {t_on - 20e-9:.9g} 0 {t_on:.9g} {vpk:.6g})
* the hold: VHOLD through 0.1 S from the operating point; from {t_rel * 1e6:.3f} us the conductance
* falls as 10^v(lg), lg from -1 to -6 over {T_RELEASE * 1e6:.1f} us (1 uS, against the load's 50 uS),
* then 0
VH vh 0 DC {vhold:.6f}
VLG lg 0 PWL(0 -1 {t_rel:.9g} -1 {t_rel_end:.9g} -6)
VON on 0 PWL(0 1 {t_rel_end:.9g} 1 {t_rel_end + 1e-9:.9g} 0)
BHOLD 0 vstore I = (v(vh) - v(vstore)) * v(on) * pow(10, v(lg))
* KLU: at -6 dBm, tt, VSTORE over the window 1.24343 V against 1.24317 V with the default solver,
* in 5.6 min against 6.5 (docs/failures.md, entry 72)
.option klu
.control
set num_threads=1
save {saves}
* no uic: the run starts from the operating point under the hold with the RF off (judge() prints
* RDY at the turn-on beside the model's). Max step {T_MAX * 1e12:.0f} ps throughout: the truncation-error
* guard that the earlier RF-off hold needed rejected about a quarter of its steps (entry 137)
tran 20p {t_end:.9g} 0 {T_MAX:.3g}
write model_tran.raw {saves}
.endc
.end
"""


def main():
    root = os.getcwd()
    rundir = env("SIGNOFF_DIR", ".")
    corner = env("SIGNOFF_CORNER")
    pdbm = float(env("SIGNOFF_PIN_DBM"))
    t_start = time.time()

    # 1. the model, compiled here
    src = os.path.join(root, "model", "melrect.va")
    run(["openvaf", src, "-o", os.path.join(rundir, "melrect.osdi")], "openvaf.log", rundir)

    # 2. the model alone
    with open(os.path.join(rundir, "model_only.sp"), "w") as fh:
        fh.write(model_deck(root, corner, pdbm))
    run(["ngspice", "-b", "model_only.sp"], "model_only.log", rundir)
    t, w = rawmod.read(os.path.join(rundir, "model_only.raw"), ["v(vstore)", "v(ndut#r)"])
    vm = w["v(vstore)"]
    v_model = mean_over(t, vm, t[-1] - 10e-6, t[-1])
    drift_m = abs(vm[-1] - np.interp(t[-1] - 50e-6, t, vm)) / max(abs(v_model), 1e-3)
    if drift_m > 1e-3:
        rawmod.fail(f"the model has not settled: VSTORE moves {100 * drift_m:.3f} % over its last 50 us")
    rdy_model = float(w["v(ndut#r)"][-1]) > 0.5
    print(f"vstore_model_v = {v_model:.6f}")

    # 3. transistor level, held at the model's VSTORE from its operating point (the reference
    # settled, RF off); the source on at T_ON. Where the model's RDY stays low (VSTORE under the
    # reference's minimum) the core's bias is given T_RF_LOW under the hold, else T_RF.
    t_on = T_ON
    t_rf = T_RF if rdy_model else T_RF_LOW
    t_end = t_on + t_rf + T_RELEASE + T_AFTER
    with open(os.path.join(rundir, "model_tran.sp"), "w") as fh:
        fh.write(tran_deck(root, pdbm, v_model, t_on, t_rf, t_end))
    dt = run(["ngspice", "-b", "model_tran.sp"], "model_tran.log", rundir)
    t, w = rawmod.read(os.path.join(rundir, "model_tran.raw"), NAMES)
    print(f"# transistor run {dt / 60:.2f} min, bench {(time.time() - t_start) / 60:.2f} min")
    return judge(t, w, v_model, t_on, rdy_model)


def judge(t, w, v_model, t_on, rdy_model):
    """Print the figures of a transistor run held at v_model; 0, or no error_ratio if refused."""
    vs = w["v(vstore)"]
    rdy = w["v(xdut.rdy)"]
    t1 = t[-1]
    t0 = t1 - round(T_WINDOW * FREQ) / FREQ
    m = (t >= t0) & (t <= t1)
    v_tran = mean_over(t, vs, t0, t1)
    print(f"vstore_tran_v = {v_tran:.6f}")
    rdy_on = float(np.interp(t_on, t, rdy)) > 0.7 * float(np.interp(t_on, t, vs))
    rdy_high = rdy[m] > 0.7 * vs[m]
    print(f"# RDY at the RF's turn-on: {'high' if rdy_on else 'low'} (model: "
          f"{'high' if rdy_model else 'low'}); in the window: "
          f"{'high' if np.all(rdy_high) else 'low' if not np.any(rdy_high) else 'changing'}")
    refused = []
    for name in ("v(vstore)", "v(xdut.xcore.vbn)", "v(xdut.xcore.vbp)"):
        d = steady_drift(t, w[name], FREQ, t0, t1)
        print(f"# drift of {name} across the window: {100 * d:.3f} %")
        if d > DRIFT_MAX:
            refused.append(f"{name} drifts {100 * d:.3f} % across the window")
    for name, what in (("v(xdut.xclamp.k2b)", "the clamp's fast path"),
                       ("v(xdut.xclamp.bkb)", "the clamp's backstop")):
        low = (w[name][m] < 0.5 * vs[m]) & rdy_high
        if np.any(low):
            refused.append(f"{what} is on in the window ({name} low)")
    if refused:
        for r in refused:
            print(f"# window refused: {r}")
        print("error: the window is refused: no error_ratio", file=sys.stderr)
        return 0
    err = np.abs(v_model - vs[m]) / np.maximum(0.1 * np.abs(vs[m]), 0.02)
    print(f"error_ratio = {float(np.max(err)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
