# ----------------------------------------------------------------------------
# test_plots.py    Inputs of the datasheet plots
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from olats import plots
from olats.measure import MeasureError

TEMPS = np.arange(-40.0, 85.0 + 1e-9, 5.0)


def write_trim(folder, mu):
    folder.mkdir(parents=True)
    (folder / "trim.json").write_text(json.dumps({"temp": TEMPS.tolist(), "mu": list(mu), "corner": "tt"}))


def test_two_point_error_of_a_straight_line_is_zero(tmp_path):
    write_trim(tmp_path / "s1", 0.3 + 0.001 * (TEMPS + 40))
    record = plots.load_trim(tmp_path)[0]
    assert np.max(np.abs(plots.two_point_error(record))) == pytest.approx(0.0, abs=1e-9)


def test_two_point_error_of_a_bow(tmp_path):
    bow = 1e-4 * (TEMPS + 40) * (85 - TEMPS) / (62.5 * 62.5)
    write_trim(tmp_path / "s1", 0.3 + 0.001 * (TEMPS + 40) + bow)
    error = plots.two_point_error(plots.load_trim(tmp_path)[0])
    assert error[np.argmin(np.abs(TEMPS - 20))] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("text", ["", "{}", '{"temp": [1, 2], "mu": [0.3]}'])
def test_garbled_trim_record_fails(tmp_path, text):
    (tmp_path / "trim.json").write_text(text)
    with pytest.raises(MeasureError):
        plots.load_trim(tmp_path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.load_trim(tmp_path)
    with pytest.raises(MeasureError):
        plots.load_noise(tmp_path)


def test_noise_record_read_by_corner(tmp_path):
    record = {"corner": "ff_hot", "readings_c": [0.1, -0.1, 0.0], "frequency_hz": [1, 10],
              "opamp_noise_v_rthz": [1e-6, 3e-7]}
    (tmp_path / "noise.json").write_text(json.dumps(record))
    found = plots.load_noise(tmp_path)
    assert list(found) == ["ff_hot"]
    assert np.std(found["ff_hot"]["readings_c"]) == pytest.approx(np.sqrt(0.02 / 3))


def test_garbled_noise_record_fails(tmp_path):
    record = {"corner": "tt", "readings_c": [0.1, -0.1], "frequency_hz": [1, 10], "opamp_noise_v_rthz": [1e-6]}
    (tmp_path / "noise.json").write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        plots.load_noise(tmp_path)
