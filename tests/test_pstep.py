# Stepped-power measurement tests
import csv
import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, EXPANDING, SWAPPED, deck_params, run_deck, run_pstep
from sisterpairdriver.pstep import MeasurementError, NoCompression, Step, compression, find_holds

# Tanh stage, normalised
# For y = vs*tanh(g*x/vs) and x = X*sin(theta), the fundamental amplitude of y
# is vs*F(u), with u = g*X/vs and F(u) = (1/pi) * integral from 0 to 2*pi of
# tanh(u*sin(theta))*sin(theta) d(theta), the first Fourier sine coefficient.
# The midpoint sum over an even grid of one period converges fast for this
# smooth periodic integrand.
THETA = (np.arange(4096) + 0.5) * 2 * np.pi / 4096


def fundamental(u):
    return 2 * np.mean(np.tanh(u * np.sin(THETA)) * np.sin(THETA))


def compression_u():
    """Drive u at which the fundamental gain has fallen by 1 dB."""
    return brentq(lambda u: fundamental(u) / u - 10 ** (-1 / 20), 1e-3, 10)


def expected(params, name):
    """Analytic figures of one range at its exact 1 dB point."""
    vs = params[f"vs_{name}"]
    g = params["g"]
    u = compression_u()
    vin = vs * u / g  # differential pin amplitude
    vout = vs * fundamental(u)  # differential output amplitude
    pout = vout**2 / 200
    pin = vin**2 / 200  # 100 ohm differential input
    pre_u = params["apre"] * vin / params["vp"]
    k2 = 10 ** (params[f"h2_{name}_dbc"] / 20)
    peak = np.max(np.tanh(u * np.sin(THETA)) + k2 * u * np.sin(2 * THETA))
    drains = 8 if name == "high" else 4
    return {
        "op1db": 10 * math.log10(pout / 1e-3),
        "pae": 100 * (pout - pin) / (params["vdd"] * params["idc"]),
        "de": 100 * pout / (params["vdd"] * params["ict"]),
        "eta_out": params[f"rd_{name}"] / (25 * drains),
        "preamp_comp": 20 * math.log10(pre_u / fundamental(pre_u)),
        "drain_min": params["vdd"] - params["voff3b"] - 0.5 * vs * peak,  # d3b, offset down
        "vout": vout,
    }


def expanding_point(params, name):
    """Closed-form 1 dB point of g*x*(1 + e*t - c*t^2) with t = (x/xs)^2, read 1 dB below its peak.

    The fundamental gain is g*(1 + 0.75*e*t - 0.625*c*t^2) for a tone of peak x, so the peak
    is at t = 0.6*e/c and the 1 dB point is the larger root of a quadratic in t.
    """
    g, e, c = params["g"], params["expand"], params["fold"]
    xs = params[f"vs_{name}"] / g
    peak = 1 + 0.225 * e**2 / c
    level = peak * 10 ** (-1 / 20)
    t = (0.75 * e + math.sqrt(0.5625 * e**2 - 2.5 * c * (level - 1))) / (1.25 * c)
    vin = xs * math.sqrt(t)
    return {
        "gain_peak": 20 * math.log10(g * peak),
        "op1db": 10 * math.log10((g * level * vin) ** 2 / 200 / 1e-3),
        "pin": 10 * math.log10(vin**2 / 200 / 1e-3),
    }


def worst_ripple_mv(params, name):
    """Rail ripple is linear in v(env), so the worst window is the first or the last step."""
    base, top = params[f"ripple_base_{name}"], params[f"ripple_top_{name}"]
    first_share = 10 ** (-24 / 20)  # first step is 24 dB below the last
    return 2e3 * max(top, base + (top - base) * first_share)


def test_tanh_compression_point(bench_result):
    code, figures, _, stderr = bench_result
    assert code == 0, stderr
    params = deck_params("tanh_bench.sp")
    for name in ("high", "low"):
        want = expected(params, name)
        assert figures[f"op1db_{name}_dbm"] == pytest.approx(want["op1db"], abs=0.2)
        assert figures[f"gain_ss_{name}_db"] == pytest.approx(20 * math.log10(params["g"]), abs=0.05)
        assert figures[f"expansion_{name}_db"] == pytest.approx(0, abs=0.01)
        assert figures[f"steps_{name}"] == 11


def test_expansion_compression_point(tmp_path):
    folder = run_deck("tanh_bench.sp", tmp_path, **EXPANDING)
    code, figures, _, stderr = run_pstep(folder)
    assert code == 0, stderr
    params = deck_params("tanh_bench.sp", **EXPANDING)
    for name in ("high", "low"):
        want = expanding_point(params, name)
        assert figures[f"gain_ss_{name}_db"] == pytest.approx(20 * math.log10(params["g"]), abs=0.15)
        assert figures[f"gain_peak_{name}_db"] == pytest.approx(want["gain_peak"], abs=0.05)
        assert figures[f"expansion_{name}_db"] > 5
        assert figures[f"op1db_{name}_dbm"] == pytest.approx(want["op1db"], abs=0.1)
        assert figures[f"pin_1db_{name}_dbm"] == pytest.approx(want["pin"], abs=0.1)
    assert figures["range_step_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_overdrive_past_point(bench_result):
    _, figures, _, _ = bench_result
    params = deck_params("tanh_bench.sp")
    for name in ("high", "low"):
        vin = params[f"vs_{name}"] * compression_u() / params["g"]
        last = params[f"vs_{name}"] * params["uref"] / params["g"] * 10 ** (4 / 20)
        assert figures[f"past_1db_{name}_db"] == pytest.approx(20 * math.log10(last / vin), abs=0.1)


def test_figures_at_compression(bench_result):
    _, figures, _, _ = bench_result
    params = deck_params("tanh_bench.sp")
    for name in ("high", "low"):
        want = expected(params, name)
        assert figures[f"eta_out_{name}"] == pytest.approx(want["eta_out"], rel=0.005)
        assert figures[f"pae_{name}_pct"] == pytest.approx(want["pae"], rel=0.02)
        assert figures[f"de_{name}_pct"] == pytest.approx(want["de"], rel=0.02)
        assert figures[f"preamp_comp_{name}_db"] == pytest.approx(want["preamp_comp"], abs=0.05)
        # Idle low-range drains sit at vidle and must not set the minimum
        assert figures[f"drain_min_{name}_v"] == pytest.approx(want["drain_min"], abs=0.01)
        assert figures[f"drain_swing_{name}_v"] == pytest.approx(0.5 * want["vout"], rel=0.01)
        assert figures[f"knee_margin_{name}_v"] == pytest.approx(figures[f"drain_min_{name}_v"] - 0.3, abs=2e-4)
        for corner in ("c12", "c23", "c34", "c41"):
            assert figures[f"i_{corner}_{name}_ma"] == pytest.approx(1e3 * params[f"k{corner}"] * want["vout"], rel=0.01)
        assert figures[f"i_bw_vdd_{name}_ma"] == pytest.approx(1e3 * params["kbw"] * want["vout"], rel=0.01)
        vss_share = params["kbw"] + params["kvss"]
        assert figures[f"i_bw_vss_{name}_ma"] == pytest.approx(1e3 * vss_share * want["vout"], rel=0.01)


def test_planted_second_harmonic(bench_result, swapped_result):
    # The planted tone follows the linear fundamental; at the 1 dB point the real
    # fundamental is 1 dB below linear, so hd2 reads the planted level plus 1 dB.
    for (_, figures, _, _), overrides in ((bench_result, {}), (swapped_result, SWAPPED)):
        params = deck_params("tanh_bench.sp", **overrides)
        for name in ("high", "low"):
            assert figures[f"hd2_{name}_dbc"] == pytest.approx(params[f"h2_{name}_dbc"] + 1, abs=0.5)


def test_range_step_follows_order(bench_result, swapped_result):
    for (code, figures, _, stderr), overrides in ((bench_result, {}), (swapped_result, SWAPPED)):
        assert code == 0, stderr
        params = deck_params("tanh_bench.sp", **overrides)
        step = expected(params, "high")["op1db"] - expected(params, "low")["op1db"]
        assert figures["range_step_db"] == pytest.approx(step, abs=0.2)
        assert figures["range_step_db"] == pytest.approx(figures["op1db_high_dbm"] - figures["op1db_low_dbm"], abs=2e-4)
    assert bench_result[1]["range_step_db"] > 5
    assert swapped_result[1]["range_step_db"] < -5


def test_swing_ratio_follows_order(bench_result, swapped_result):
    assert bench_result[1]["swing_ratio"] == pytest.approx(2, rel=0.01)
    assert swapped_result[1]["swing_ratio"] == pytest.approx(0.5, rel=0.01)


def test_device_voltages(bench_result, swapped_result):
    # Base: lv_a is worst in the low range and is the worst thin device;
    # swapped: lv_a is worst in the high range and lv_b is the worst thin device
    for (_, figures, _, _), overrides in ((bench_result, {}), (swapped_result, SWAPPED)):
        params = deck_params("tanh_bench.sp", **overrides)
        lv_a = max(params["lv_a_high"], params["lv_a_low"])
        assert figures["vmax_lv_a_v"] == pytest.approx(lv_a, rel=0.01)
        assert figures["vmax_lv_b_v"] == pytest.approx(params["lv_b"], rel=0.01)
        assert figures["lv_vmax_v"] == pytest.approx(max(lv_a, params["lv_b"]), rel=0.01)
        assert figures["hv_vmax_v"] == pytest.approx(params["hv_c"], rel=0.01)
    assert bench_result[1]["lv_vmax_v"] == pytest.approx(1.3, rel=0.01)
    assert swapped_result[1]["lv_vmax_v"] == pytest.approx(1.4, rel=0.01)


def run_dropped(bench, folder, deck):
    """The measurement on copies of the base bench's raw files, after a deck drops vectors."""
    for name in ("pstep_high.raw", "pstep_low.raw"):
        shutil.copy(bench / name, folder)
    run_deck(deck, folder)
    return run_pstep(folder)


def test_missing_device_voltages(bench, tmp_path):
    code, figures, _, stderr = run_dropped(bench, tmp_path, "drop_stress.sp")
    assert code != 0
    assert "no hv_* device-voltage vectors" in stderr
    assert "hv_vmax_v" not in figures


def steps_from_gains(gains, pin_first=-20.0, pin_step=2.0):
    """Steps whose gain follows the list and whose other figures follow the step number."""
    steps = []
    for number, gain in enumerate(gains):
        pin = pin_first + pin_step * number
        steps.append(Step(
            level_v=0.01 * (number + 1), window_start_s=0.0, window_stop_s=1e-9,
            pin_dbm=pin, pout_dbm=pin + gain, gain_db=gain, pdc_mw=100.0,
            pae_pct=float(number), de_pct=float(number), eta_out=0.5, preamp_gain_db=10.0,
            hd2_dbc=-60.0, ripple_mv=1.0, drain_min_v=1.0 - 0.05 * number, drain_swing_v=0.05 * number,
            i_c12_ma=0.0, i_c23_ma=0.0, i_c34_ma=0.0, i_c41_ma=0.0, i_bw_vdd_ma=0.0, i_bw_vss_ma=0.0,
        ))
    return steps


def test_peak_reference_simple():
    # Peak 18 dB at step 3; the gain falls 2 dB per step after it, so the point is halfway to step 4
    figures = compression(steps_from_gains([15, 16, 17, 18, 16, 14]), "high", 0.3)
    assert figures["gain_peak_high_db"] == 18
    assert figures["expansion_high_db"] == 3
    assert figures["pin_1db_high_dbm"] == pytest.approx(-13)
    assert figures["op1db_high_dbm"] == pytest.approx(-13 + 17)
    assert figures["pae_high_pct"] == pytest.approx(3.5)
    assert figures["past_1db_high_db"] == pytest.approx(-10 + 13)


def test_peak_after_early_dip():
    # An early bump at 17 dB dips to 15.5 before the true peak of 19 dB; the dip is not the point
    figures = compression(steps_from_gains([15, 17, 15.5, 18, 19, 17, 15]), "high", 0.3)
    assert figures["gain_peak_high_db"] == 19
    assert figures["op1db_high_dbm"] == pytest.approx(-11 + 18)


def test_gain_dip_before_peak():
    # A 1.5 dB fall from the 17 dB bump before the 19 dB peak; the later fall is compression, not a dip
    figures = compression(steps_from_gains([15, 17, 15.5, 18, 19, 17, 15]), "high", 0.3)
    assert figures["dip_high_db"] == pytest.approx(1.5)


def test_gain_dip_from_first_step():
    # The gain falls 0.75 dB below its first step, then rises to its peak
    figures = compression(steps_from_gains([16, 15.5, 15.25, 16.5, 18, 16, 14]), "low", 0.3)
    assert figures["dip_low_db"] == pytest.approx(0.75)


def test_gain_dip_deepest_of_two():
    # Two dips of 0.5 and 1.25 dB, in both orders
    first = compression(steps_from_gains([15, 14.5, 16, 14.75, 18, 16, 14]), "high", 0.3)
    second = compression(steps_from_gains([15, 13.75, 16, 15.5, 18, 16, 14]), "high", 0.3)
    assert first["dip_high_db"] == pytest.approx(1.25)
    assert second["dip_high_db"] == pytest.approx(1.25)


def test_no_gain_dip():
    figures = compression(steps_from_gains([15, 16, 17, 18, 16, 14]), "high", 0.3)
    assert figures["dip_high_db"] == 0


def test_peak_before_late_bump():
    # The same gains in the other order: the point follows the peak, not the later bump
    figures = compression(steps_from_gains([15, 19, 17, 15.5, 17, 15]), "high", 0.3)
    assert figures["gain_peak_high_db"] == 19
    assert figures["op1db_high_dbm"] == pytest.approx(-17 + 18)


def test_never_below_peak():
    # Falls 0.8 dB below its peak, though 2 dB under the first step would read as compressed
    # against the small-signal gain in another convention
    with pytest.raises(NoCompression, match="gain never falls 1 dB below its peak of 18.000 dB"):
        compression(steps_from_gains([15, 16.5, 18, 17.5, 17.2]), "high", 0.3)


def test_ripple_worst_window(bench_result, swapped_result):
    # Base: high worst at its last step, low at its first; swapped: the reverse
    for (_, figures, _, _), overrides in ((bench_result, {}), (swapped_result, SWAPPED)):
        params = deck_params("tanh_bench.sp", **overrides)
        for name in ("high", "low"):
            assert figures[f"ripple_{name}_mv"] == pytest.approx(worst_ripple_mv(params, name), rel=0.02)


def test_step_table(bench, bench_result):
    with open(bench / "pstep_steps.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["range"] for row in rows] == ["high"] * 11 + ["low"] * 11
    levels = [float(row["level_v"]) for row in rows[:11]]
    assert levels == sorted(levels)


def test_signoff_dir(bench, bench_result):
    code, figures, _, stderr = run_pstep(bench, signoff_dir=True)
    assert code == 0, stderr
    assert figures == bench_result[1]


def test_holds_from_envelope():
    # Zero lead-in and a short hold are skipped; three holds remain
    freq, cycles = 1e9, 10
    time = np.array([0, 30, 31, 35, 36, 48, 49, 60, 61, 75]) * 1e-9
    env = np.array([0, 0, 0.05, 0.05, 0.1, 0.1, 0.2, 0.2, 0.3, 0.3])
    holds = find_holds(time, env, freq, cycles)
    found = [value for hold in holds for value in (hold.start, hold.stop, hold.level)]
    assert found == pytest.approx([36e-9, 48e-9, 0.1, 49e-9, 60e-9, 0.2, 61e-9, 75e-9, 0.3])
    with pytest.raises(MeasurementError, match="do not rise"):
        find_holds(time, env[::-1].copy(), freq, cycles)


def test_never_compresses(tmp_path):
    folder = run_deck("tanh_bench.sp", tmp_path, uref=0.05)
    code, figures, _, stderr = run_pstep(folder)
    assert code != 0
    assert "no 1 dB compression within the steps: gain never falls 1 dB below its peak" in stderr
    assert "op1db_high_dbm" not in figures and "range_step_db" not in figures
    assert figures["steps_high"] == 11 and "gain_ss_low_db" in figures


def test_missing_range_file(bench, tmp_path):
    shutil.copy(bench / "pstep_high.raw", tmp_path)
    code, figures, _, stderr = run_pstep(tmp_path)
    assert code != 0
    assert "pstep_low.raw: no such raw file" in stderr
    assert "op1db_high_dbm" in figures and "range_step_db" not in figures


def test_missing_contract_vector(bench, tmp_path):
    code, _, _, stderr = run_dropped(bench, tmp_path, "drop_vector.sp")
    assert code != 0
    assert "i(vbw_vss)" in stderr


def test_truncated_raw(bench, tmp_path):
    data = (bench / "pstep_high.raw").read_bytes()
    (tmp_path / "pstep_high.raw").write_bytes(data[: len(data) * 3 // 5])
    shutil.copy(bench / "pstep_low.raw", tmp_path)
    code, _, _, stderr = run_pstep(tmp_path)
    assert code != 0
    assert "truncated" in stderr


def test_garbled_raw(tmp_path):
    shutil.copy(CASES / "garbled_header.txt", tmp_path / "pstep_high.raw")
    shutil.copy(CASES / "garbled_header.txt", tmp_path / "pstep_low.raw")
    code, figures, _, stderr = run_pstep(tmp_path)
    assert code != 0
    assert figures == {}
    assert "No. Variables" in stderr
