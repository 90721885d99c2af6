# Pump spur measurement tests
import math
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, run_deck
from sisterpairdriver import spur

CASE = "spur_tone.sp"
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+)$", re.MULTILINE)


def run_case(folder, **overrides):
    """Write spur.raw from the case deck and run the measurement on it."""
    run_deck(CASE, folder, **overrides)
    return spur.main(["--dir", str(folder)])


def figures(captured):
    return {name: float(value) for name, value in FIGURE.findall(captured.out)}


def test_upper_sideband_level_and_pump(tmp_path, capsys):
    print("spur: -60 dBc upper sideband at 150 MHz")
    assert run_case(tmp_path, upper=1e-3, lower=0) == 0
    found = figures(capsys.readouterr())
    assert found["spur_dbc"] == pytest.approx(-60, abs=0.3)
    assert found["spur_upper_dbc"] == pytest.approx(-60, abs=0.3)
    assert found["spur_lower_dbc"] < -85
    assert found["f_pump_mhz"] == pytest.approx(150, rel=2e-3)
    assert found["vcg_ripple_mv"] == pytest.approx(2.0, rel=0.02)
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(1.5**2 / 200 / 1e-3), abs=0.05)


@pytest.mark.parametrize("upper, lower, worst", [(3e-3, 1e-3, -50.46), (1e-3, 3e-3, -50.46)])
def test_worst_sideband_in_both_orders(tmp_path, capsys, upper, lower, worst):
    print(f"spur: sidebands {upper} and {lower} of the carrier")
    assert run_case(tmp_path, upper=upper, lower=lower) == 0
    assert figures(capsys.readouterr())["spur_dbc"] == pytest.approx(worst, abs=0.3)


def test_other_pump_frequency(tmp_path, capsys):
    print("spur: pump at 230 MHz, sidebands at -40 dBc")
    assert run_case(tmp_path, fp=230e6, upper=1e-2, lower=1e-2) == 0
    found = figures(capsys.readouterr())
    assert found["f_pump_mhz"] == pytest.approx(230, rel=2e-3)
    assert found["spur_dbc"] == pytest.approx(-40, abs=0.3)


def test_window_too_short_to_resolve_fails(tmp_path, capsys):
    print("spur: 30 ns cannot resolve a 150 MHz offset")
    run_deck(CASE, tmp_path)
    assert spur.main(["--dir", str(tmp_path), "--window", "30e-9"]) == 1
    assert "cannot resolve" in capsys.readouterr().err


def test_run_shorter_than_window_fails(tmp_path, capsys):
    print("spur: a window longer than the run")
    run_deck(CASE, tmp_path)
    assert spur.main(["--dir", str(tmp_path), "--window", "80e-9"]) == 1
    assert "shorter than" in capsys.readouterr().err


def test_missing_raw_fails(tmp_path, capsys):
    print("spur: no raw file")
    assert spur.main(["--dir", str(tmp_path)]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, capsys):
    print("spur: garbled raw file")
    shutil.copy(CASES / "garbled_header.txt", tmp_path / "spur.raw")
    assert spur.main(["--dir", str(tmp_path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_stopped_clock_fails():
    print("spur: a pump clock that does not run")
    time = np.linspace(0, 60e-9, 30001)
    vectors = {"time": time, "vout": np.sin(2 * np.pi * 2.45e9 * time), "vcg": np.full_like(time, 1.3),
               "clock": np.where(time > 50e-9, 1.2, 0.0)}
    with pytest.raises(spur.SpurError, match="rising edges"):
        spur.measure(vectors, 2.45e9, 40e-9)
