"""Tests of the demonstration's estimate."""

import importlib.util
from pathlib import Path

import pytest

import test_residue

spec = importlib.util.spec_from_file_location("demo_estimate", Path(__file__).parents[1] / "scripts/demo_estimate.py")
demo_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demo_estimate)

CASES = Path(__file__).parent / "cases/demo"
QTHR = 0.4 * test_residue.CAPACITANCE
PHOTOCURRENT = QTHR / (9.5 * test_residue.TCLK)
DARK = 0.1 * PHOTOCURRENT


def report(text):
    print(f"demo estimate: {text}")


def demo_lines(photocurrent, dark, n, tint):
    """The calibration line and one frame line, the residue that of photocurrent and dark current together."""
    words = test_residue.frame_line(photocurrent + dark, 10, n, tint).split()
    frame = dict(zip(words[1::2], words[2::2]))
    return [f"demo qthr {QTHR} idark {dark} delay 0.03",
            f"demo frame k 10 tint {tint} current {photocurrent} n {n} tlast {frame['tlast']} read {frame['read']} "
            f"lead {frame['lead']} residue {frame['residue']}"]


def test_estimate_returns_the_photocurrent(tmp_path):
    report("a k = 10 frame with a dark current of a tenth of the photocurrent")
    test_residue.write_run(tmp_path, "")
    _, _, rows = demo_estimate.estimates(tmp_path, demo_lines(PHOTOCURRENT, DARK, 3, 35))
    assert rows[0]["estimate"] == pytest.approx(PHOTOCURRENT, rel=5e-4)
    assert rows[0]["error_pct"] == pytest.approx(0, abs=0.05)
    assert rows[0]["n"] == 3 and rows[0]["t_last"] == 30


def test_dark_current_taken_off_with_its_sign(tmp_path):
    report("a frame whose residue holds no dark current reads a tenth low")
    test_residue.write_run(tmp_path, "")
    lines = demo_lines(PHOTOCURRENT, 0.0, 3, 35)
    lines[0] = f"demo qthr {QTHR} idark {DARK} delay 0.03"
    _, _, rows = demo_estimate.estimates(tmp_path, lines)
    assert rows[0]["error_pct"] == pytest.approx(-10, abs=0.1)


def test_doubled_current_shows_as_error(tmp_path):
    report("a frame that ran at twice the stated current")
    test_residue.write_run(tmp_path, "")
    lines = demo_lines(2 * PHOTOCURRENT, 0.0, 3, 35)
    lines[1] = lines[1].replace(f"current {2 * PHOTOCURRENT}", f"current {PHOTOCURRENT}")
    _, _, rows = demo_estimate.estimates(tmp_path, lines)
    assert rows[0]["error_pct"] == pytest.approx(100, abs=0.2)


@pytest.mark.parametrize("name", ["frame_garbled.log", "no_calibration.log", "frame_short.log"])
def test_garbled_or_missing_lines_fail(tmp_path, name):
    report(f"refuses {name}")
    test_residue.write_run(tmp_path, "")
    with pytest.raises(demo_estimate.MeasurementError):
        demo_estimate.estimates(tmp_path, (CASES / name).read_text().splitlines())


def test_no_calibration_run_fails(tmp_path):
    report("refuses frames without the calibration's files")
    with pytest.raises(demo_estimate.MeasurementError):
        demo_estimate.estimates(tmp_path, demo_lines(PHOTOCURRENT, DARK, 3, 35))


def test_main_fails_without_logs(tmp_path, monkeypatch, capsys):
    report("the script exits non-zero on an empty folder")
    monkeypatch.setattr("sys.argv", ["demo_estimate.py", str(tmp_path)])
    assert demo_estimate.main() == 1
    assert "no estimate" in capsys.readouterr().out
