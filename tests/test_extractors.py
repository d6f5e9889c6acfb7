"""Tests of the PCE and PG-state extractors (melrect specification, section "Extractors";
design review F7 and F11)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from melrect import measures, pce, pgstate, raw  # noqa: E402

F = 915e6


def sine_run(t, vdc=0.5, amp=0.2):
    return vdc + amp * np.sin(2 * np.pi * F * t)


def uniform(n_cycles, per_cycle):
    return np.linspace(0, n_cycles / F, n_cycles * per_cycle + 1)


def dense_then_sparse(n_cycles):
    half = n_cycles // 2
    a = np.linspace(0, half / F, half * 400 + 1)
    b = np.linspace(half / F, n_cycles / F, (n_cycles - half) * 37 + 1)[1:]
    return np.concatenate([a, b])


def sparse_then_dense(n_cycles):
    half = n_cycles // 2
    a = np.linspace(0, half / F, half * 37 + 1)
    b = np.linspace(half / F, n_cycles / F, (n_cycles - half) * 400 + 1)[1:]
    return np.concatenate([a, b])


# ---- PCE: the time-average of v^2/R over whole cycles, divided by Pav (F11) -------------------

@pytest.mark.parametrize("grid", ["uniform", "dense_then_sparse", "sparse_then_dense"])
def test_known_sine_into_resistor(grid):
    """v = 0.5 + 0.2 sin(wt) into 2 kohm: mean power (0.25 + 0.02) / 2000 = 135 uW exactly."""
    t = {"uniform": uniform(400, 60), "dense_then_sparse": dense_then_sparse(400),
         "sparse_then_dense": sparse_then_dense(400)}[grid]
    v = sine_run(t)
    t0, t1 = pce.window(t, F, 200)
    p = pce.mean_over(t, v * v, t0, t1) / 2000.0
    assert p == pytest.approx((0.25 + 0.02) / 2000.0, rel=2e-3)


def test_pce_of_a_steady_dc_is_its_power_over_pav():
    t = uniform(300, 20)
    v = np.full_like(t, 0.45)
    pct, mean = pce.pce_pct(t, v, 2000.0, -5.0, F, 200)
    assert mean == pytest.approx(0.45)
    assert pct == pytest.approx(100 * 0.45 ** 2 / 2000 / (1e-3 * 10 ** -0.5), rel=1e-9)


def test_window_outside_the_run_is_an_error():
    t = uniform(100, 20)
    with pytest.raises(raw.RawError):
        pce.window(t, F, 200)


def test_unsettled_vstore_gives_no_figure():
    t = uniform(400, 20)
    v = 0.1 + 0.4 * t / t[-1]  # still rising 30 % across the window
    with pytest.raises(raw.RawError, match="not settled"):
        pce.pce_pct(t, v, 2000.0, -5.0, F, 200)


def test_bulk_forward_bias_is_clipped_at_zero():
    t = uniform(50, 40)
    a = sine_run(t, 0.3, 0.4)
    c = 0.6 - a
    vs = np.full_like(t, 0.6)
    nb = np.full_like(t, -0.5)   # well below every node: reverse biased
    pb = np.full_like(t, 1.5)
    assert pce.bulk_fwd(t, a, c, vs, nb, pb, t[0], t[-1]) == 0.0
    nb2 = np.full_like(t, 0.2)   # 0.2 V above GND and 0.3 V above the lowest leg (-0.1 V)
    assert pce.bulk_fwd(t, a, c, vs, nb2, pb, t[0], t[-1]) == pytest.approx(0.3, abs=2e-3)


# ---- PG state: dead band with memory, first judged at 0.9 V rising (F7) -----------------------

def hysteretic_pg(vs, rise=1.10, fall=1.00, start_high=False):
    """A PG that rises at `rise` and falls at `fall`, full swing (VSTORE or 0)."""
    pg = np.zeros_like(vs)
    state = start_high
    for i, v in enumerate(vs):
        if not state and v >= rise:
            state = True
        elif state and v <= fall:
            state = False
        pg[i] = v if state else 0.0
    return pg


def sweep(points, n=4000):
    segs = [np.linspace(a, b, n) for a, b in zip(points[:-1], points[1:])]
    vs = np.concatenate([s if k == 0 else s[1:] for k, s in enumerate(segs)])
    return np.linspace(0, 1e-3 * len(segs), len(vs)), vs


def test_unequal_thresholds_up_then_down():
    t, vs = sweep([0.0, 1.5, 0.6])
    rise, fall, n = pgstate.thresholds(t, vs, hysteretic_pg(vs, 1.10, 0.99))
    assert rise == pytest.approx(1.10, abs=1e-3)
    assert fall == pytest.approx(0.99, abs=1e-3)
    assert n == 2


def test_unequal_thresholds_down_then_up():
    t, vs = sweep([1.5, 0.6, 1.5])
    rise, fall, n = pgstate.thresholds(t, vs, hysteretic_pg(vs, 1.12, 1.03, start_high=True))
    assert rise == pytest.approx(1.12, abs=1e-3)
    assert fall == pytest.approx(1.03, abs=1e-3)
    assert n == 2


def test_pg_hovering_at_half_vstore_near_zero_makes_no_edge():
    t, vs = sweep([0.0, 0.2, 0.0])
    rng = np.random.default_rng(7)
    pg = vs / 2 + 0.02 * rng.standard_normal(len(vs))
    assert pgstate.edges(t, vs, pg) == []


def test_ramp_from_exactly_zero():
    t, vs = sweep([0.0, 1.4])
    assert vs[0] == 0.0
    ev = pgstate.edges(t, vs, hysteretic_pg(vs))
    assert [e[0] for e in ev] == ["rise"]
    assert ev[0][2] == pytest.approx(1.10, abs=1e-3)


def test_pg_already_high_at_arming_is_a_rise_at_0v9():
    t, vs = sweep([0.0, 1.3])
    pg = np.where(vs > 0.7, vs, 0.0)
    ev = pgstate.edges(t, vs, pg)
    assert len(ev) == 1 and ev[0][0] == "rise"
    assert ev[0][2] == pytest.approx(0.9)


def test_chatter_is_counted():
    t, vs = sweep([0.0, 1.5, 0.6])
    pg = hysteretic_pg(vs, 1.10, 1.095)
    k = np.argmin(np.abs(vs[: len(vs) // 2] - 1.2))
    pg[k:k + 5] = 0.0   # a glitch low while VSTORE is at 1.2 V
    _, _, n = pgstate.thresholds(t, vs, pg)
    assert n == 4


def test_no_rise_is_an_error():
    t, vs = sweep([0.0, 1.5, 0.6])
    with pytest.raises(raw.RawError):
        pgstate.thresholds(t, vs, np.zeros_like(vs))


# ---- raw files ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw-file tests can't run")
    d = tmp_path_factory.mktemp("raw")
    (d / "r.sp").write_text("* raw file for the extractor tests\nV1 vstore 0 sin(0.5 0.2 915meg)\n"
                            "R1 vstore 0 2k\n.control\nset num_threads=1\ntran 20p 300n\n"
                            "write r.raw v(vstore)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "r.sp"], cwd=d, check=True, capture_output=True)
    return d / "r.raw"


def test_raw_file_reads_a_sine(raw_file):
    t, w = raw.read(str(raw_file), ["v(vstore)"])
    t0, t1 = pce.window(t, F, 200)
    p = pce.mean_over(t, w["v(vstore)"] ** 2, t0, t1) / 2000.0
    assert p == pytest.approx(0.27 / 2000.0, rel=5e-3)


def test_truncated_raw_file_fails(raw_file, tmp_path):
    data = raw_file.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - len(data) // 3])
    with pytest.raises(raw.RawError):
        raw.read(str(cut), ["v(vstore)"])


def test_missing_trace_fails(raw_file):
    with pytest.raises(raw.RawError, match="no trace"):
        raw.read(str(raw_file), ["v(pg)"])


def test_missing_raw_file_exits_non_zero(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "python",
                        "melrect", "pce.py"), str(tmp_path / "none.raw"), "--pdbm", "-5",
                        "--rload", "2000"], capture_output=True, text=True)
    assert r.returncode != 0
    assert "pce_pct" not in r.stdout


def test_gate_stress_finds_the_worst_pair():
    n = 50
    z = np.zeros(n)
    nodes = {k: z.copy() for k in ("a", "c", "nb", "pb", "vstore", "gnd", "gn0", "gn1", "gp0", "gp1")}
    nodes["vstore"][:] = 1.6
    nodes["pb"][:] = 1.6
    nodes["a"][10] = 1.72      # A at its crest
    nodes["gn0"][10] = -0.74   # MN0's gate driven below GND at the same time: 2.46 V gate-drain
    v, where = measures.gate_stress(nodes)
    assert v == pytest.approx(2.46)
    assert where == "MN0 gd"


# ---- PG low at cold start (design review M5) and RDY held (M9) ---------------------------------

def test_pg_low_ratio_reads_only_below_the_first_pass_of_0v9():
    t = np.linspace(0, 10e-6, 1001)
    vs = np.minimum(t / 5e-6, 1.5)                  # 0 -> 1.5 V, passes 0.9 V at 4.5 us
    pg = np.where((vs > 0.45) & (vs < 0.55), 0.5 * vs, 0.0)   # a pulse to half of VSTORE near 0.5 V
    pg = np.where(vs > 1.0, vs, pg)                  # PG high later: not part of the figure
    assert pgstate.pg_low_ratio(t, vs, pg) == pytest.approx(0.5)


def test_pg_low_ratio_quiet_start_is_zero():
    t = np.linspace(0, 10e-6, 1001)
    vs = np.minimum(t / 5e-6, 1.5)
    assert pgstate.pg_low_ratio(t, vs, np.zeros_like(t)) == 0.0


def test_rdy_falls_counts_falls_above_v_min_only():
    t = np.linspace(0, 10e-6, 1001)
    vs = np.full_like(t, 1.4)
    vs[t > 8e-6] = 0.5                                # a dip below the reference's minimum
    rdy = np.where((t > 1e-6) & ~((t > 3e-6) & (t < 3.2e-6)) & ~((t > 5e-6) & (t < 5.1e-6)), vs, 0.0)
    rdy[t > 8e-6] = 0.0                               # RDY reset by the dip: not counted
    assert measures.rdy_falls(t, vs, rdy) == 2


def test_rdy_that_never_rises_is_an_error():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(raw.RawError):
        measures.rdy_falls(t, np.full_like(t, 1.4), np.zeros_like(t))


def test_ramp_without_a_pg_rise_gives_the_run_length_as_a_bound(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw-file tests can't run")
    (tmp_path / "r.sp").write_text("* ramp with PG held low\nV1 vstore 0 PWL(0 0 100u 1.4 150u 1.4)\n"
                                   "R1 vstore 0 1meg\nV2 pg 0 0\n.control\nset num_threads=1\n"
                                   "tran 100n 150u\nwrite r.raw v(vstore) v(pg)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, check=True, capture_output=True)
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "python",
                        "melrect", "pgstate.py"), str(tmp_path / "r.raw"), "--mode", "ramp"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "rise_us = 150.0000" in r.stdout
    assert "vstore_at_rise_v" not in r.stdout
    assert "never rose" in r.stderr


# ---- two raw files of one bench: the clamp bench's cold and held starts (design review M3) -----

def _bridge_deck(path, vs, amp, nb_early, nb_late, rdy=None):
    """A flat deck whose nets stand in for the core's: legs a and c swing +-amp about vs/2, the n
    gates sit at 0 and the p gates and PB at VSTORE, NB at nb_early for 50 ns then nb_late."""
    lines = [f"* bridge stand-in\nVS vstore 0 PWL(0 0 20n {vs})",
             f"VA a 0 SIN({vs / 2} {amp} 915meg)", f"VC c 0 SIN({vs / 2} {-amp} 915meg)",
             f"VNB nb 0 PWL(0 {nb_early} 50n {nb_early} 51n {nb_late})",
             "EPB pb 0 vstore 0 1", "EP0 gp0 0 vstore 0 1", "EP1 gp1 0 vstore 0 1",
             "VN0 gn0 0 0", "VN1 gn1 0 0"]
    nets = "v(vstore) v(a) v(c) v(nb) v(pb) v(gn0) v(gn1) v(gp0) v(gp1)"
    if rdy:
        lines.append(f"VR rdy 0 PWL({rdy})")
        nets += " v(rdy)"
    lines += [".control", "set num_threads=1", "tran 20p 600n 0 20p",
              f"write {path.name} {nets}", ".endc", ".end"]
    path.with_suffix(".sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", path.with_suffix(".sp").name], cwd=path.parent, check=True,
                   capture_output=True)


def test_also_takes_the_worst_of_both_runs_and_rdy_from_the_held_one(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw-file tests can't run")
    # Cold: lower peaks, but NB 0.2 V forward all through (the larger bulk_fwd_v).
    _bridge_deck(tmp_path / "cold.raw", vs=1.5, amp=0.7, nb_early=0.2, nb_late=0.2)
    # Held: higher peaks; NB 0.5 V forward only before the last 400 periods (not judged), then
    # 0.1 V; RDY rises at 100 ns and falls once for 20 ns at 300 ns with VSTORE at 1.8 V.
    _bridge_deck(tmp_path / "held.raw", vs=1.8, amp=0.85, nb_early=0.5, nb_late=0.1,
                 rdy="0 0 100n 0 101n 1.8 300n 1.8 301n 0 320n 0 321n 1.8 600n 1.8")
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "python",
                        "melrect", "pce.py"), str(tmp_path / "cold.raw"), "--pdbm", "5",
                        "--cycles", "400", "--vmax", "--vdiff", "--stress", "--dut", ":vstore",
                        "--core", "", "--a", "a", "--c", "c", "--also", str(tmp_path / "held.raw"),
                        "--rdy", "vstore:rdy"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(got["vstore_max_v"]) == pytest.approx(1.8, abs=1e-4)      # held
    assert float(got["vdiff_max_v"]) == pytest.approx(1.7, abs=2e-3)       # held
    assert float(got["gate_stress_v"]) == pytest.approx(1.75, abs=2e-3)    # held: a's crest vs GN0
    assert float(got["bulk_fwd_v"]) == pytest.approx(0.2, abs=1e-4)        # cold
    assert got["rdy_falls"] == "1"                                          # held (cold has no RDY)
    assert "held.raw: vstore_max_v 1.80000" in r.stderr


def test_rdy_mode_sums_the_copies_and_fails_on_a_copy_that_never_rose(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw-file tests can't run")
    # Two copies on one 1.4 V rail: r1 rises at 100 ns and falls twice, r2 rises once; r3 never rises.
    (tmp_path / "c.sp").write_text(
        "* copies\nV1 v1 0 1.4\nVR1 r1 0 PWL(0 0 100n 0 101n 1.4 200n 1.4 201n 0 220n 0 221n 1.4 "
        "300n 1.4 301n 0 320n 0 321n 1.4 400n 1.4)\nVR2 r2 0 PWL(0 0 100n 0 101n 1.4 400n 1.4)\n"
        "VR3 r3 0 0\n.control\nset num_threads=1\ntran 1n 400n\nwrite c.raw v(v1) v(r1) v(r2) v(r3)\n"
        ".endc\n.end\n")
    subprocess.run(["ngspice", "-b", "c.sp"], cwd=tmp_path, check=True, capture_output=True)
    tool = os.path.join(os.path.dirname(__file__), "..", "python", "melrect", "pgstate.py")
    r = subprocess.run([sys.executable, tool, str(tmp_path / "c.raw"), "--mode", "rdy", "--copies",
                        "v(v1),v(r1)", "v(v1),v(r2)"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "rdy_falls = 2"
    r = subprocess.run([sys.executable, tool, str(tmp_path / "c.raw"), "--mode", "rdy", "--copies",
                        "v(v1),v(r1)", "v(v1),v(r3)"], capture_output=True, text=True)
    assert r.returncode != 0
    assert "rdy_falls" not in r.stdout and "never rose" in r.stderr


def test_runtimes_sums_each_bench_from_its_run_folders(tmp_path, capsys):
    from melrect import runtimes
    spec = tmp_path / "spec"
    for bench, corner, minutes in (("chain", "tt", 30.0), ("chain", "ss_cold", 45.0), ("pce", "tt", 5.0)):
        d = spec / bench / corner
        d.mkdir(parents=True)
        (d / "run.log.cmd").write_text("cmd")
        (d / "run.log").write_text("log")
        os.utime(d / "run.log.cmd", (1000.0, 1000.0))
        os.utime(d / "run.log", (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))
    assert runtimes.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "| chain | 2 | 75.0 | 45.0 | ss_cold |" in out
    assert "| all | 3 | 80.0 | | |" in out


def test_runtimes_adds_up_the_chain_run_beside(tmp_path, capsys):
    """melrect's spec folder and the chain's (make signoff runs both) add up in one table."""
    from melrect import runtimes
    for folder, bench, corner, minutes in (("melrect", "pce", "tt", 5.0), ("melrect_chain", "chain", "tt", 30.0),
                                           ("melrect_chain", "chain", "ss_cold", 45.0)):
        d = tmp_path / folder / "spec" / bench / corner
        d.mkdir(parents=True)
        (d / "run.log.cmd").write_text("cmd")
        (d / "run.log").write_text("log")
        os.utime(d / "run.log.cmd", (1000.0, 1000.0))
        os.utime(d / "run.log", (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))
    assert runtimes.main([str(tmp_path / "melrect" / "spec"), str(tmp_path / "melrect_chain" / "spec")]) == 0
    out = capsys.readouterr().out
    assert "| chain | 2 | 75.0 | 45.0 | ss_cold |" in out and "| all | 3 | 80.0 | | |" in out
    with pytest.raises(SystemExit):
        runtimes.main([str(tmp_path / "melrect" / "spec"), str(tmp_path / "nothing" / "spec")])


def test_runtimes_names_a_run_without_its_times(tmp_path, capsys):
    from melrect import runtimes
    d = tmp_path / "spec" / "pce" / "tt"
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("cmd")
    assert runtimes.main([str(tmp_path / "spec")]) == 1
    assert "no start or end time" in capsys.readouterr().err


# ---- sleep bench (review of milestone 2, R1) --------------------------------------------------
def _sleep_waves(t, vs, rdy):
    z = np.zeros_like(t)
    w = {"v(vstore)": vs, "v(xdut.rdy)": rdy, "v(xdut.nb)": z, "v(xdut.pb)": vs}
    for n in ("a", "c", "gn0", "gn1"):
        w[f"v(xdut.xcore.{n})"] = z
    for n in ("gp0", "gp1"):
        w[f"v(xdut.xcore.{n})"] = vs
    return w


def test_sleep_figures_min_after_settle_and_last_window_mean():
    from melrect import sleep
    t = np.linspace(0, 20e-6, 20001)
    vs = np.where(t < 3e-6, 1.40, 1.50)
    vs = np.where((t > 3.5e-6) & (t < 4e-6), 1.30, vs)  # a dip inside the 2 us after release: not counted
    vs = np.where(t > 18e-6, 1.46, vs)
    f = sleep.figures(t, _sleep_waves(t, vs, vs.copy()), tfree=3e-6)
    assert f["sleep_min_v"] == pytest.approx(1.46)
    assert f["sleep_level_v"] == pytest.approx(1.46, abs=1e-3)
    assert f["rdy_falls"] == 0
    # gate to drain: vstore on the p gates against 0 on the legs
    assert f["gate_stress_v"] == pytest.approx(1.50)


def test_sleep_counts_an_rdy_fall_and_refuses_a_short_run():
    from melrect import sleep
    t = np.linspace(0, 20e-6, 20001)
    vs = np.full_like(t, 1.5)
    rdy = np.where((t > 10e-6) & (t < 11e-6), 0.0, 1.5)
    assert sleep.figures(t, _sleep_waves(t, vs, rdy), tfree=3e-6)["rdy_falls"] == 1
    with pytest.raises(raw.RawError):
        sleep.figures(t, _sleep_waves(t, vs, rdy), tfree=17e-6)


def test_overrides_idle_passes_when_every_override_stays_high():
    t = np.linspace(0, 10e-6, 1001)
    vs = np.full_like(t, 1.5)
    assert pce.overrides_idle(t, vs, {"v(k2b)": vs * 0.95, "v(bkb)": vs.copy()}, 2e-6, 9e-6) is None


def test_overrides_idle_names_an_override_that_is_on_before_the_step():
    t = np.linspace(0, 10e-6, 1001)
    vs = np.full_like(t, 1.5)
    k2b = np.where((t > 5e-6) & (t < 6e-6), 0.1, 1.5)
    msg = pce.overrides_idle(t, vs, {"v(k2b)": k2b, "v(bkb)": vs.copy()}, 2e-6, 9e-6)
    assert msg and "v(k2b)" in msg


def test_overrides_idle_with_no_sample_in_the_window_is_an_error():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(raw.RawError):
        pce.overrides_idle(t, np.ones_like(t), {"v(k2b)": np.ones_like(t)}, 20e-6, 30e-6)


def test_runtimes_reads_a_command_bench_run(tmp_path, capsys):
    from melrect import runtimes
    d = tmp_path / "spec" / "model" / "tt_pin_dbm_-6"
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("python3 python/melrect/model_bench.py\n")
    (d / "command.log").write_text("error_ratio = 0.1\n")
    t0 = os.path.getmtime(d / "command.log.cmd")
    os.utime(d / "command.log", (t0 + 300, t0 + 300))
    runtimes.main([str(tmp_path / "spec")])
    out = capsys.readouterr().out
    assert "| model | 1 | 5.0 |" in out


# ---- the outage bench (tb/pg_outage.sp): PG and VREF after VSTORE's return from 0 V -------------

def _outage(path, pg1, vref1):
    """The outage post (outage.py) on a stand-in run, made in path: copies 1 (a ramp copy) and 3 (a hold copy) as ideal sources: each VSTORE 1.3 V to 20 us,
    0 V from 21 to 40 us; copy 1 ramps to 1.4 V by 60 us, copy 3 returns to 0.95 V at 41 us.
    pg1 and vref1 are the PWL points of copy 1's PG and VREF; copy 3's PG follows its VSTORE from
    50 us on (a rise while VSTORE sits under the threshold). Each source gives 1 mA at the end.
    Returns the post's completed process."""
    deck = f"""* outage stand-in
VS1 s1 0 PWL(0 1.3 20u 1.3 21u 0 40u 0 60u 1.4 100u 1.4)
VS3 s3 0 PWL(0 1.3 20u 1.3 21u 0 41u 0 42u 0.95 100u 0.95)
RS1 s1 v1 1
RS3 s3 v3 1
RL1 v1 0 1399
RL3 v3 0 949
VP1 pg1 0 PWL({pg1})
VP3 pg3 0 PWL(0 1.3 20u 1.3 21u 0 50u 0 51u 0.95 100u 0.95)
VR1 x1.vref 0 PWL({vref1})
.control
set num_threads=1
tran 100n 100u
write {path.name} v(v1) v(v3) v(pg1) v(pg3) v(x1.vref) i(vs1) i(vs3)
.endc
.end
"""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw-file tests can't run")
    path.with_suffix(".sp").write_text(deck)
    subprocess.run(["ngspice", "-b", path.with_suffix(".sp").name], cwd=path.parent, check=True,
                   capture_output=True)
    tool = os.path.join(os.path.dirname(__file__), "..", "python", "melrect", "outage.py")
    return subprocess.run([sys.executable, tool, str(path), "--ramp", "1,40e-6,60e-6",
                           "--hold", "3,40e-6", "--before", "19e-6"], capture_output=True, text=True)


def test_outage_reads_the_rise_after_the_return_and_vref_against_before(tmp_path):
    # PG high before the outage, low through it, rises at 55 us (VSTORE 1.05 V); VREF 0.59 V
    # before, 0 V in the outage, 0.6 V from 50 us on.
    r = _outage(tmp_path / "o.raw", pg1="0 1.3 20u 1.3 21u 0 55u 0 55.01u 1.4 100u 1.4",
                vref1="0 0.59 20u 0.59 21u 0 50u 0 50.01u 0.6 100u 0.6")
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(got["vstore_at_rise_v"]) == pytest.approx(1.05, abs=2e-3)
    assert float(got["vref_err_v"]) == pytest.approx(0.01, abs=1e-4)
    assert got["pg_return_rises"] == "1"
    assert float(got["isrc_end_ua"]) == pytest.approx(1000, rel=1e-3)


def test_outage_pg_high_at_0v9_is_a_rise_there_and_no_rise_is_an_error(tmp_path):
    # PG follows VSTORE up the ramp from 45 us (VSTORE 0.35 V): judged as a rise at 0.9 V.
    r = _outage(tmp_path / "a.raw", pg1="0 1.3 20u 1.3 21u 0 45u 0 60u 1.4 100u 1.4",
                vref1="0 0.59 100u 0.59")
    assert r.returncode == 0, r.stderr
    assert "vstore_at_rise_v = 0.90000" in r.stdout
    # PG never rises after the return: no figure, an error.
    r = _outage(tmp_path / "b.raw", pg1="0 1.3 20u 1.3 21u 0 100u 0", vref1="0 0.59 100u 0.59")
    assert r.returncode != 0
    assert "vstore_at_rise_v" not in r.stdout and "never rose" in r.stderr
