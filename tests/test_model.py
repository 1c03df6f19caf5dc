# Model bench figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

TIME = np.arange(0, 15e-6, 1e-9)


def step(time, moment):
    return np.where(time >= moment, 1.8, 0.0)


def enable_step(rise=2e-6, tau_bypass=0.25e-6, t_rise=3e-6, tau_settle=0.4e-6, tau_discharge=0.1e-6, fall=12e-6):
    """An LDO_EN step whose output follows the model's own equations."""
    vref_source = np.where(TIME >= 20e-9, 0.6, 0.0)
    vref_f = np.where(TIME >= 20e-9, 0.6 * (1 - np.exp(-(TIME - 20e-9) / tau_bypass)), 0.0)
    ramp = 1.08 * (TIME - rise) / t_rise
    settle = 1.2 - 0.12 * np.exp(-(TIME - rise - t_rise) / tau_settle)
    vout = np.where(TIME < rise, 0.0, np.where(TIME < rise + t_rise, ramp, settle))
    vout = np.where(TIME >= fall, vout[np.searchsorted(TIME, fall)] * np.exp(-(TIME - fall) / tau_discharge), vout)
    enable = np.where((TIME >= rise) & (TIME < fall), 1.8, 0.0)
    return {"time": TIME, "vout": vout, "vref_source": vref_source, "ldo_en": enable, "vref_f": vref_f}


def test_rise_parameters_known_answer():
    found = model.rise_parameters(enable_step())
    assert found["tau_bypass_us"] == pytest.approx(0.25, rel=0.02)
    assert found["t_rise_us"] == pytest.approx(3.0, rel=0.01)
    assert found["tau_settle_us"] == pytest.approx(0.4, rel=0.02)
    assert found["tau_discharge_us"] == pytest.approx(0.1, rel=0.02)


def test_rise_parameters_follow_the_signal():
    found = model.rise_parameters(enable_step(t_rise=1.5e-6, tau_settle=0.8e-6, tau_discharge=0.2e-6))
    assert found["t_rise_us"] == pytest.approx(1.5, rel=0.01)
    assert found["tau_settle_us"] == pytest.approx(0.8, rel=0.02)
    assert found["tau_discharge_us"] == pytest.approx(0.2, rel=0.02)


def test_rise_parameters_refuse_a_swapped_enable():
    columns = enable_step()
    columns["ldo_en"] = 1.8 - columns["ldo_en"]
    with pytest.raises(MeasureError):
        model.rise_parameters(columns)


def test_rise_parameters_refuse_a_missing_column():
    columns = enable_step()
    del columns["vref_f"]
    with pytest.raises(MeasureError):
        model.rise_parameters(columns)


def noise_runs(floor, corner, gain=0.0, level=1.2):
    frequency = np.logspace(4, 6, 101)
    density = np.sqrt(floor / (1 + (frequency / corner) ** 2))
    resistor = {"frequency": frequency, "resistor_gain": np.full_like(frequency, gain),
                "resistor_conductance": np.full_like(frequency, 1 / 8e6)}
    return {"frequency": frequency, "onoise_spectrum": density, "vout_op": np.full_like(frequency, level)}, {"R_f": resistor}


def test_noise_corner_known_answer():
    floor, corner = (100e-9) ** 2, 200e3
    vn, found = model.noise_corner(*noise_runs(floor, corner), 27)
    expected = math.sqrt(floor * corner * (math.atan(1e6 / corner) - math.atan(1e4 / corner)))
    assert vn == pytest.approx(expected * 1e6, rel=0.01)
    assert found == pytest.approx(corner, rel=0.02)


def test_noise_corner_counts_the_resistor():
    floor, corner = (100e-9) ** 2, 200e3
    alone, _ = model.noise_corner(*noise_runs(floor, corner), 27)
    added, _ = model.noise_corner(*noise_runs(floor, corner, gain=1e5), 27)
    assert added > alone


def test_noise_corner_refuses_a_dead_output():
    with pytest.raises(MeasureError):
        model.noise_corner(*noise_runs((100e-9) ** 2, 200e3, level=0.0), 27)


def test_noise_corner_refuses_a_rising_spectrum():
    columns, resistor = noise_runs((100e-9) ** 2, 200e3)
    columns["onoise_spectrum"] = columns["onoise_spectrum"][::-1]
    with pytest.raises(MeasureError):
        model.noise_corner(columns, resistor, 27)


def wakeup_run(settled=6e-6, ready=12e-6, end=13.3e-6):
    time = np.arange(0, end, 1e-9)
    vout = np.where(time < 1e-6, 0.0, 1.2 * np.clip((time - 1e-6) / (settled - 1e-6), 0, 1) ** 0.25)
    vout = np.where(time >= settled, 1.2, vout)
    return {"time": time, "vout": vout, "en": step(time, 1e-6), "ready": step(time, ready)}


def test_wakeup_time_known_answer():
    t_wake, t_ready = model.wakeup_time(wakeup_run())
    expected = 5e-6 * 0.99 ** 4
    assert t_wake == pytest.approx(expected * 1e6, rel=0.01)
    assert t_ready == pytest.approx(11.0, rel=0.001)


def test_wakeup_time_searches_past_ready():
    columns = wakeup_run()
    late = (columns["time"] >= 13.1e-6) & (columns["time"] < 13.2e-6)
    columns["vout"] = np.where(late, 1.25, columns["vout"])
    t_wake, _ = model.wakeup_time(columns)
    assert t_wake == pytest.approx(12.2, abs=0.002)


def test_wakeup_time_takes_the_final_value_after_ready():
    # A final value 2% high over the 1 us after READY leaves the output outside its band at the end
    columns = wakeup_run()
    after = (columns["time"] >= 12e-6) & (columns["time"] < 13e-6)
    columns["vout"] = np.where(after, 1.2 * 1.02, columns["vout"])
    with pytest.raises(MeasureError):
        model.wakeup_time(columns)


def test_wakeup_time_needs_1_us_after_ready():
    with pytest.raises(MeasureError):
        model.wakeup_time(wakeup_run(end=12.9e-6))


def test_wakeup_time_needs_ready():
    columns = wakeup_run()
    columns["ready"] = np.zeros_like(columns["ready"])
    with pytest.raises(MeasureError):
        model.wakeup_time(columns)


def test_error_is_taken_against_the_transistors():
    assert model.error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert model.error_pct(4.5, 5.0) == pytest.approx(10.0)
    assert model.error_pct(5.0, 5.5) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        model.error_pct(5.0, 0.0)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "rise.dat")
