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


# ----------------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------------

def write_report(folder, checks):
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))


PASSED = {"drc": {"status": "pass", "items": [{"text": "0 errors"}]},
          "lvs": {"status": "pass", "items": [{"text": "86 devices and 20 ports match"}]},
          "pex": {"status": "pass", "items": []}}


def test_layout_caption_names_every_check(tmp_path):
    write_report(tmp_path, PASSED)
    caption = plots.layout_caption(plots.load_layout(tmp_path))
    assert caption == "DRC passed; LVS passed, 86 devices and 20 ports match; extraction passed"


def test_failed_check_is_named(tmp_path):
    write_report(tmp_path, PASSED | {"lvs": {"status": "fail", "items": [{"text": "nets differ"}]}})
    assert "LVS did not pass (fail), nets differ" in plots.layout_caption(plots.load_layout(tmp_path))


@pytest.mark.parametrize("checks", [{}, {"drc": PASSED["drc"], "lvs": PASSED["lvs"]}, {**PASSED, "drc": {"items": []}}])
def test_missing_check_fails(tmp_path, checks):
    write_report(tmp_path, checks)
    with pytest.raises(MeasureError):
        plots.load_layout(tmp_path)


def test_missing_report_or_box_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.load_layout(tmp_path)
    (tmp_path / "box.json").write_text('{"width_um": 184}')
    with pytest.raises(MeasureError):
        plots.read_box(tmp_path / "box.json")


def test_layout_picture_is_written(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.imsave(tmp_path / "bare.png", np.ones((20, 10, 3)))
    plots.plot_layout({name: ("pass", "") for name in plots.LAYOUT_CHECKS}, "run A", tmp_path / "out.png",
                      tmp_path / "bare.png", 184.0, 324.0)
    assert (tmp_path / "out.png").stat().st_size > 1000
    with pytest.raises(MeasureError):
        plots.plot_layout({}, "run A", tmp_path / "empty.png", tmp_path / "bare.png", 0.0, 324.0)
