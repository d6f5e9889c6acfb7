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


def test_run_without_its_table_is_an_error(tmp_path):
    run = fake_run(tmp_path, with_table=False)
    with pytest.raises(SystemExit):
        datasheet.main(["--run", str(run), "--commit", "x", "--command", "y", "--no-model",
                        "--out", str(tmp_path / "ds.md"), "--plots", str(tmp_path / "plots")])
    assert not (tmp_path / "ds.md").exists()
