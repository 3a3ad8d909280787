# ----------------------------------------------------------------------------
# test_datasheet.py  run folder and data files behind the plots
# ----------------------------------------------------------------------------
import os
import shutil

import pytest

from boslf import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases")
RESPONSE = os.path.join(CASES, "datasheet_response.txt")
TRIM_LOG = os.path.join(CASES, "datasheet_trim.log")
VALUES = os.path.join(CASES, "datasheet_values.csv")
CODES = [f"f3db_code{code}_khz" for code in range(16)]


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_response_columns():
    frequency, gain = datasheet.read_columns(RESPONSE, ["frequency", "vdb(out)"])
    assert len(frequency) == 13
    assert frequency[0] == pytest.approx(10.0)
    assert gain[9] == pytest.approx(-3.2453, abs=1e-4)


def test_columns_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_columns(str(tmp_path / "absent.txt"), ["frequency", "vdb(out)"])
    with pytest.raises(datasheet.DatasheetError, match="expected columns"):
        datasheet.read_columns(RESPONSE, ["frequency", "onoise_spectrum"])

    lines = open(RESPONSE).read().splitlines(keepends=True)
    cases = {
        "unreadable": lines[:5] + [" 1.0e+03 x \n"] + lines[6:],
        "at least": lines[:4],
        "increasing": lines[:1] + lines[:0:-1],
        "columns": [" frequency vdb(out)\n"] + [" 1.0 2.0 3.0\n"] * 10,
    }
    for message, text in cases.items():
        path = tmp_path / "garbled.txt"
        path.write_text("".join(text))
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.read_columns(str(path), ["frequency", "vdb(out)"])


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_trim_figures_from_log():
    figures = datasheet.read_figures(TRIM_LOG, CODES + ["code"])
    assert figures["code"] == 8
    assert figures["f3db_code0_khz"] == pytest.approx(7.70383)
    assert figures["f3db_code15_khz"] == pytest.approx(12.5342)


def test_figures_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_figures(str(tmp_path / "run.log"), ["code"])
    with pytest.raises(datasheet.DatasheetError, match="no psrr_80k_db"):
        datasheet.read_figures(TRIM_LOG, ["code", "psrr_80k_db"])
    path = tmp_path / "run.log"
    path.write_text(open(TRIM_LOG).read().replace("f3db_code3_khz = 8.50188", "f3db_code3_khz = 8.5O188"))
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_figures(str(path), CODES)
    path.write_text("code = nan\n")
    with pytest.raises(datasheet.DatasheetError, match="non-finite"):
        datasheet.read_figures(str(path), ["code"])


def test_values_table(tmp_path):
    values = datasheet.read_values(VALUES)
    assert values[("f3db", "slow")] == pytest.approx(9.90276)
    assert values[("startup", "tt ramp=1e-06")] == pytest.approx(357.806)
    path = tmp_path / "values.csv"
    path.write_text("row,value\nf3db,9.9\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(str(path))
    path.write_text(open(VALUES).read().replace("9.90276", "nine"))
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_values(str(path))


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def test_startup_folder_of_the_short_ramp(tmp_path):
    for name in ("tt_ramp_0.001", "tt_ramp_1e-06", "slow_ramp_0.001"):
        (tmp_path / "spec" / "startup" / name).mkdir(parents=True)
    assert datasheet.startup_folder(str(tmp_path), "tt").endswith("tt_ramp_1e-06")
    with pytest.raises(datasheet.DatasheetError, match="1 us ramp at slow"):
        datasheet.startup_folder(str(tmp_path), "slow")


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), str(tmp_path / "doc")]) == 1
    assert "no such run folder" in capsys.readouterr().err

    (tmp_path / "run" / "spec").mkdir(parents=True)
    shutil.copy(VALUES, tmp_path / "run" / "spec" / "values.csv")
    assert datasheet.main([str(tmp_path / "run"), str(tmp_path / "doc")]) == 1
    assert os.path.join("spec", "ac", "tt") + ": no such folder" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "doc")
