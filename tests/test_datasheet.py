"""Tests of the datasheet generator (python/melrect/datasheet.py): it is made from one sign-off
run's folder, and a run folder without its tables is an error, not an empty datasheet."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from melrect import datasheet  # noqa: E402


def fake_run(tmp_path, with_table=True):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "pce,tt,47.5,%,schematic\npce,ss_cold,46.0,%,schematic\npce,ff_hot,44.0,%,schematic\n"
        "pg_rise,tt temp=27,1.10,V,schematic\npg_hysteresis,tt temp=27,0.12,V,schematic\n")
    if with_table:
        (spec / "table.md").write_text(
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            "|---|---|---|---|---|---|---|---|\n"
            "| PCE at -5 dBm available power into 2 kohm and 100 pF, extracted core | at least 25 | 44.0 "
            "| % | ff_hot | 44.0 | 47.5 | met |\n")
    # one model run and one pg_delay run, as a bench's logs leave them
    d = spec / "model" / "tt_pin_dbm_-6"
    d.mkdir(parents=True)
    (d / "run.log").write_text("vstore_tran_v = 1.20\nvstore_model_v = 1.25\nerror_ratio = 0.4\n")
    d = spec / "pg_delay" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("delay_od20_us = 21.5\ndelay_od100_us = 10.5\n")
    return tmp_path / "run"


def test_datasheet_names_its_run_and_tabulates_its_rows(tmp_path):
    run = fake_run(tmp_path)
    out = tmp_path / "ds.md"
    datasheet.main(["--run", str(run), "--commit", "abc1234", "--command", "signoff run X", "--no-model",
                    "--out", str(out), "--plots", str(tmp_path / "plots")])
    text = out.read_text()
    assert "commit abc1234" in text and "`signoff run X`" in text
    assert "| pce | PCE at -5 dBm" in text and "| 44.0 % | ff_hot | 47.5 |" in text
    # a row the run did not judge is written as such, not left out
    assert "| model_accuracy |" in text and "not in this run" in text
    assert (tmp_path / "plots" / "ds_harvest.png").exists()
    assert (tmp_path / "plots" / "ds_pg_delay.png").exists()
    assert not (tmp_path / "plots" / "ds_chargeup.png").exists()


def test_datasheet_reads_the_chain_run_beside(tmp_path):
    """The chain's rows come from the melrect_chain run beside the melrect run (make signoff runs
    both); without that folder they are written as not in this run."""
    run = fake_run(tmp_path)
    about = {n: a for n, a, _ in datasheet.row_names()}["chain_pg_level"]
    args = ["--run", str(run), "--commit", "abc1234", "--command", "signoff run X", "--no-model",
            "--out", str(tmp_path / "ds.md"), "--plots", str(tmp_path / "plots")]
    datasheet.main(args)
    row = [x for x in (tmp_path / "ds.md").read_text().splitlines() if x.startswith("| chain_pg_level")]
    assert len(row) == 1 and "not in this run" in row[0]
    chain = tmp_path / "melrect_chain" / "spec"
    chain.mkdir(parents=True)
    (chain / "values.csv").write_text("row,where,value,unit,netlist\nchain_pg_level,tt,1.4537,V,schematic\n")
    (chain / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| {about} | at least 0.98 | 1.4537 | V | tt | 1.4537 | 1.4537 | met |\n")
    datasheet.main(args + ["--chain-run", str(tmp_path / "melrect_chain")])
    row = [x for x in (tmp_path / "ds.md").read_text().splitlines() if x.startswith("| chain_pg_level")]
    assert len(row) == 1 and "1.4537" in row[0] and "not in this run" not in row[0]


def test_run_without_its_table_is_an_error(tmp_path):
    run = fake_run(tmp_path, with_table=False)
    with pytest.raises(SystemExit):
        datasheet.main(["--run", str(run), "--commit", "x", "--command", "y", "--no-model",
                        "--out", str(tmp_path / "ds.md"), "--plots", str(tmp_path / "plots")])
    assert not (tmp_path / "ds.md").exists()


def test_harvest_against_the_clamp_reads_the_cards(tmp_path):
    """The cold-start table is made from the fitted cards: a known card gives its law back, and a
    card without its harvest lines is an error, not an empty table."""
    import numpy as np
    card = ("* harvest at -5.0 dBm: isc 100.0 uA, voc 1.5 V, n 2.0\n.model melrect_m melrect\n"
            + "".join(f"+ {k}={v}\n" for k, v in (("vk0", 1.3), ("g0", 0.01), ("vs0", 0.08), ("vk1", 1.55),
                                                  ("g1", 0.09), ("vs1", 0.006), ("iq", 2e-7),
                                                  ("vrdy", 0.9), ("vrise", 1.1))))
    for c in datasheet.CORNERS:
        (tmp_path / f"melrect_{c}.inc").write_text(card)
    rows, q = datasheet.harvest_margins(str(tmp_path))["tt"]
    p, h0, d0, h1, d1 = rows[0]
    assert p == -5.0 and np.isclose(h0, 100e-6 * (1 - (0.9 / 1.5) ** 2))
    assert np.isclose(d0, 0.01 * 0.08 * np.log1p(np.exp((0.9 - 1.3) / 0.08)) + 2e-7)
    (tmp_path / "melrect_tt.inc").write_text(".model melrect_m melrect\n+ vk0=1.3\n")
    with pytest.raises(SystemExit):
        datasheet.harvest_margins(str(tmp_path))


def test_model_accuracy_without_a_value_is_written_from_the_model_runs(tmp_path, monkeypatch):
    """A run whose refused windows leave model_accuracy "not measured": the status names what the
    judged windows gave and what the windows run on past (model_status.RUN_ON) gave, and a refused
    window that was not run on as having no value."""
    from melrect import model_status
    # a refused window run on past it (a stand-in figure pair: RUN_ON is empty on this commit)
    monkeypatch.setattr(model_status, "RUN_ON", {"tt_pin_dbm_-10": (0.784, 0.675)})
    run = fake_run(tmp_path)
    spec = run / "spec"
    about = {n: a for n, a, _ in datasheet.row_names()}["model_accuracy"]
    with open(spec / "table.md", "a") as f:
        f.write(f"| {about} | at most 1 |  |  | - | - | - | not measured |\n")
    for name, text in (("tt_pin_dbm_-10", "vstore_tran_v = 0.70\nvstore_model_v = 0.784\n"),
                       ("ss_cold_pin_dbm_4", "vstore_tran_v = 1.5\nvstore_model_v = 1.52\n")):
        (spec / "model" / name).mkdir()
        (spec / "model" / name / "run.log").write_text(text)
    runs = model_status.run_figures(str(spec), "model")
    st = model_status.status(runs)
    assert st.startswith("missed at tt -10 dBm (1.61): windows refused in this run")
    assert "met at the other 1 corner-powers (worst 0.400, tt -6 dBm)" in st
    assert st.endswith("no value at ss_cold 4 dBm (window refused, not run on)")
    assert model_status.status({}) is None
    # where the sign-off gave the row a value, its status stands first
    assert model_status.row_status("missed on the schematic", str(spec)) == f"missed on the schematic: {st}"
    assert model_status.row_status("not measured", str(spec)) == st
    out = tmp_path / "ds.md"
    datasheet.main(["--run", str(run), "--commit", "abc1234", "--command", "signoff run X", "--no-model",
                    "--out", str(out), "--plots", str(tmp_path / "plots")])
    row = [line for line in out.read_text().splitlines() if line.startswith("| model_accuracy |")]
    assert len(row) == 1 and row[0].endswith(f"| {st} |")
