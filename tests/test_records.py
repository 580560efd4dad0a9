# -----------------------------------------------------------------------------
# test_records.py    Level conversion and run collection of the model records
# -----------------------------------------------------------------------------
import os
import shutil

import pytest

from pepcap import records
from pepcap.model import ModelError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.mark.parametrize("level, peak", [(94, 21.26e-3), (114, 212.6e-3), (30, 13.42e-6)])
def test_peak_of_a_sound_level(level, peak):
    assert records.peak_volts(level) == pytest.approx(peak, rel=1e-3)


def run_folder(root, name, parameters=True):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    if parameters:
        shutil.copy(os.path.join(CASES, "model_tt.json"), folder / "model_parameters.json")


def test_collect_lists_a_run_without_parameters(tmp_path):
    run_folder(tmp_path, "tt")
    run_folder(tmp_path, "ff_hot", parameters=False)
    found, failed = records.collect(str(tmp_path))
    assert list(found) == ["tt"] and failed == ["ff_hot"]


def test_collect_refuses_no_runs(tmp_path):
    with pytest.raises(ModelError):
        records.collect(str(tmp_path))


def test_collect_refuses_a_garbled_parameter_file(tmp_path):
    run_folder(tmp_path, "tt", parameters=False)
    shutil.copy(os.path.join(CASES, "model_garbled.json"), tmp_path / "spec" / "model" / "tt" / "model_parameters.json")
    with pytest.raises(ModelError):
        records.collect(str(tmp_path))


def test_table_columns_line_up():
    lines = records.list_table(["a", "bbb"], [["1234", "5"]])
    assert lines[0] == "====  ==="
    assert lines[1] == "a     bbb"
    assert lines[3] == "1234  5"


@pytest.mark.parametrize("frequency, text", [(1.0, "1 Hz"), (100.0, "100 Hz"), (1e3, "1 kHz"), (1e6, "1 MHz")])
def test_frequency_labels(frequency, text):
    assert records.frequency_label(frequency) == text
