# Bench figure tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Table reader

def test_read_table_pairs_complex_columns(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    loop = np.array([2 + 1j, 3 - 2j, -1 + 0.5j])
    columns = measure.read_table(write_table(tmp_path / "ac.dat", {"frequency": frequency, "loop": loop}))
    assert np.allclose(columns["loop"], loop)
    assert np.allclose(columns["frequency"], frequency)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_read_table_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled.dat")


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.need({"time": np.zeros(3)}, "time", "vout")


def test_main_fails_on_missing_data(tmp_path):
    assert measure.main(["power_down", "--folder", str(tmp_path)]) == 1


# Edges and windows

def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.5, True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 0.5, False) == pytest.approx([1.5])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert measure.window_mean(time, time, 2.0, 4.0) == pytest.approx(3.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 8.0, 12.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    value = 1.2 * (1 - np.exp(-time / 1e-6))
    assert measure.settle_time(time, value, 0.0, 10e-6, 1.2, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=1e-3)


def test_settle_time_without_samples_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 3.1e-6, 3.9e-6, 1.2, 0.01)


def test_settle_time_sees_a_late_excursion_from_above():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 1.2)
    value[(time > 6e-6) & (time < 7e-6)] = 1.25
    assert measure.settle_time(time, value, 0.0, 10e-6, 1.2, 0.01) == pytest.approx(7e-6, abs=2e-9)


# Whole wake-up

def wake_up(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def system_data(first_tau, second_tau, final=1.2):
    time = np.linspace(0, 50e-6, 50001)
    enable = np.where(((time > 1e-6) & (time < 31e-6)) | (time > 34e-6), 1.8, 0.0)
    first = wake_up(time, 1e-6, first_tau, final) * np.where(time > 31.1e-6, np.exp(-(time - 31.1e-6) / 0.1e-6), 1.0)
    vout = np.where(time < 34e-6, first, wake_up(time, 34e-6, second_tau, final))
    ready = np.where(((time > 12e-6) & (time < 31e-6)) | (time > 45e-6), 1.8, 0.0)
    bypass = np.where(((time > 11e-6) & (time < 31e-6)) | (time > 44e-6), 0.0, 1.8)
    supply = -np.full_like(time, 510e-6)
    load = np.full_like(time, 450e-6)
    return {"time": time, "vout": vout, "en": enable, "ready": ready, "bypass": bypass, "ivin": supply, "iload": load}


@pytest.mark.parametrize("first, second", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_system_takes_the_slower_wake_up(first, second):
    figures, _ = measure.system(system_data(first, second))
    assert figures["t_settle_us"] == pytest.approx(math.log(100) * 1.0, rel=2e-3)
    assert figures["t_ready_us"] == pytest.approx(11.0, abs=0.01)
    assert figures["t_ready_early_us"] == pytest.approx(11.0, abs=0.01)
    assert figures["iq_ua"] == pytest.approx(60.0, rel=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.2, rel=1e-3)


def move_ready(data, first, second):
    """READY at first and second after each EN rise (1 and 34 us)."""
    time = data["time"]
    high = ((time > 1e-6 + first) & (time < 31e-6)) | (time > 34e-6 + second)
    data["ready"] = np.where(high, 1.8, 0.0)
    return data


@pytest.mark.parametrize("first, second", [(11.2e-6, 11.0e-6), (11.0e-6, 11.2e-6)])
def test_system_ready_times_in_both_orders(first, second):
    figures, _ = measure.system(move_ready(system_data(0.5e-6, 0.5e-6), first, second))
    assert figures["t_ready_us"] == pytest.approx(11.2, abs=0.002)
    assert figures["t_ready_early_us"] == pytest.approx(11.0, abs=0.002)


@pytest.mark.parametrize("late", [20e-6, 47e-6])
def test_system_ready_error_is_the_worse_wake_up(late):
    data = system_data(0.5e-6, 0.5e-6)
    data["vout"] = np.where(np.abs(data["time"] - late) < 0.2e-6, 1.2 * 1.02, data["vout"])
    figures, _ = measure.system(data)
    assert figures["ready_error_pct"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("late", [25e-6, 48e-6])
def test_system_settling_is_searched_to_the_end_of_each_wake_up(late):
    # A 2% excursion of 0.2 us ends 0.2 us after late, long after READY
    data = system_data(0.5e-6, 0.5e-6)
    data["vout"] = np.where((data["time"] > late) & (data["time"] < late + 0.2e-6), 1.2 * 1.02, data["vout"])
    start = 1e-6 if late < 31e-6 else 34e-6
    figures, _ = measure.system(data)
    assert figures["t_settle_us"] == pytest.approx((late + 0.2e-6 - start) * 1e6, abs=0.002)


def test_system_final_value_is_the_1_us_after_ready():
    # The output steps up by 5 mV 3 us after the first READY, so its error against the final value is 5 mV
    data = system_data(0.5e-6, 0.5e-6)
    data["vout"] = np.where((data["time"] > 15e-6) & (data["time"] < 31e-6), data["vout"] + 5e-3, data["vout"])
    figures, _ = measure.system(data)
    assert figures["vout_final_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["ready_error_pct"] == pytest.approx(5e-3 / 1.2 * 100, rel=1e-3)


def test_system_release_step_against_the_end_value():
    data = system_data(0.5e-6, 0.5e-6)
    data["vout"] = np.where(data["time"] > 11e-6, data["vout"] + 0.5e-3, data["vout"])
    figures, _ = measure.system(data)
    assert figures["release_step_mv"] == pytest.approx(0.5, rel=1e-2)


def test_system_second_wake_up_is_judged_against_the_first():
    # The second wake-up settles at 1.17 V, inside the window but 2.5% below the first
    data = system_data(0.5e-6, 0.5e-6)
    data["vout"] = np.where(data["time"] > 34e-6, data["vout"] * 1.17 / 1.2, data["vout"])
    figures, notes = measure.system(data)
    assert "t_settle_us" not in figures
    assert any("wake-up 2 never settles" in note for note in notes)
    assert figures["ready_error_pct"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.01, 1.2), (1.2, 0.01)])
def test_system_dead_output_prints_no_figure(first, second):
    data = system_data(0.5e-6, 0.5e-6)
    data["vout"] = np.where(data["time"] < 33e-6, data["vout"] * first / 1.2, data["vout"] * second / 1.2)
    figures, notes = measure.system(data)
    assert figures == {}
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


def test_system_without_ready_prints_no_figure():
    data = move_ready(system_data(0.5e-6, 0.5e-6), 11e-6, 20e-6)
    figures, notes = measure.system(data)
    assert figures == {}
    assert any("READY never rose" in note for note in notes)


def test_system_late_ready_leaves_no_final_value():
    # The second READY rises 0.5 us before the end of the run
    data = move_ready(system_data(0.5e-6, 0.5e-6), 11e-6, 15.5e-6)
    figures, notes = measure.system(data)
    assert figures == {}
    assert any("less than 1 us" in note for note in notes)


def test_system_needs_two_wake_ups():
    data = system_data(0.5e-6, 0.5e-6)
    data["en"] = np.where(data["time"] > 1e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.system(data)


# Loop margins

def two_pole_loop(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def loop_run(frequency, loop, level=1.2):
    return {"frequency": frequency, "loop": loop, "vout_op": np.full_like(frequency, level)}


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    figures, _ = measure.stability(loop_run(frequency, two_pole_loop(frequency, 1000, 1e3, 1e6)))
    # Unity gain lies near 786 kHz, where the second pole has turned 38 deg
    ugf = 786.2e3
    assert figures["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.01)
    expected = 180 - math.degrees(math.atan(ugf / 1e3)) - math.degrees(math.atan(ugf / 1e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.2)


def drawn_loop(frequency, corners, phases):
    """A return ratio drawn from its gain in dB and phase in degrees at a few frequencies."""
    gain_db = np.interp(np.log10(frequency), np.log10([point for point, _ in corners]), [gain for _, gain in corners])
    phase = np.interp(np.log10(frequency), np.log10([point for point, _ in phases]), [angle for _, angle in phases])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("early, late", [(-120.0, -170.0), (-170.0, -120.0)])
def test_phase_margin_takes_the_worst_crossing(early, late):
    frequency = np.logspace(0, 9, 3000)
    # Down through 0 dB at 100 kHz, back up at 1 MHz, down again at 10 MHz
    corners = [(1, 60), (1e4, 20), (1e5, 0), (3e5, -10), (1e6, 0), (3e6, 10), (1e7, 0), (1e9, -80)]
    phases = [(1, 0), (1e3, -90), (3e4, early), (3e5, early), (3e6, late), (1e9, late)]
    figures, notes = measure.stability(loop_run(frequency, drawn_loop(frequency, corners, phases)))
    assert figures["pm_deg"] == pytest.approx(10.0, abs=0.5)
    assert figures["ugf_khz"] == pytest.approx(1e4, rel=0.01)
    assert any("crosses 0 dB" in note for note in notes)


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 500)
    figures, _ = measure.stability(loop_run(frequency, -two_pole_loop(frequency, 1000, 1e3, 1e6)))
    assert figures["pm_deg"] < 0


@pytest.mark.parametrize("level", [0.0, 1.3])
def test_stability_of_a_dead_output_prints_no_margin(level):
    frequency = np.logspace(0, 9, 2000)
    figures, notes = measure.stability(loop_run(frequency, two_pole_loop(frequency, 1000, 1e3, 1e6), level))
    assert figures == {}
    assert notes


def test_stability_without_the_operating_point_fails():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(measure.MeasureError):
        measure.stability({"frequency": frequency, "loop": two_pole_loop(frequency, 1000, 1e3, 1e6)})


def test_gain_margin_of_a_three_pole_loop():
    frequency = np.logspace(0, 9, 4000)
    s = 2j * math.pi * frequency
    pole = 2 * math.pi * 1e6
    loop = 4 / (1 + s / pole) ** 3
    figures, _ = measure.stability(loop_run(frequency, loop))
    # Three equal poles turn 180 deg at sqrt(3) times the pole, where the gain is 4/8
    assert figures["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


# Load step

def step_data(dip, ring_cycles):
    time = np.linspace(0, 50e-6, 100001)
    command = np.interp(time, [0, 5e-6, 6e-6, 25e-6, 26e-6, 50e-6], [10e-6, 10e-6, 450e-6, 450e-6, 10e-6, 10e-6])
    period = 1e-6
    decay = period * ring_cycles / 3
    ring = np.where(time > 6e-6, -dip * np.cos(2 * math.pi * (time - 6e-6) / period) * np.exp(-(time - 6e-6) / decay), 0)
    ramp = np.where((time > 5e-6) & (time <= 6e-6), -dip * (time - 5e-6) / 1e-6, 0)
    vout = 1.2 + np.where(time < 25e-6, ring + ramp, 0.0)
    return {"time": time, "vout": vout, "iset": command}


def test_load_step_undershoot_and_ringing():
    figures, _ = measure.load_step(step_data(0.05, 3))
    assert figures["undershoot_mv"] == pytest.approx(50.0, rel=0.01)
    assert 2 <= figures["ring_cycles"] <= 5
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["vout_max_v"] == pytest.approx(1.2, abs=1e-4)


def test_load_release_peak_after_the_fall():
    # 60 mV above 1.2 V after the fall at 25 us, decaying with 0.5 us
    data = step_data(0.02, 0.2)
    time = data["time"]
    data["vout"] = data["vout"] + np.where(time > 26e-6, 0.06 * np.exp(-(time - 26e-6) / 0.5e-6), 0.0)
    figures, _ = measure.load_step(data)
    assert figures["vout_max_v"] == pytest.approx(1.26, abs=1e-4)
    assert figures["overshoot_mv"] == pytest.approx(60.0, abs=0.1)


def test_load_release_peak_ignores_the_rise():
    # A 1.3 V spike before the load falls belongs to no release
    data = step_data(0.02, 0.2)
    data["vout"] = np.where(np.abs(data["time"] - 10e-6) < 0.1e-6, 1.3, data["vout"])
    figures, _ = measure.load_step(data)
    assert figures["vout_max_v"] == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("when", ["before", "after"])
def test_load_step_of_a_dead_output_prints_no_figure(when):
    # The output is 0 V before the step, or falls to 0 V once the load has stepped
    data = step_data(0.02, 0.2)
    time = data["time"]
    dead = time < 5e-6 if when == "before" else time > 5e-6
    data["vout"] = np.where(dead, 0.0, data["vout"])
    figures, notes = measure.load_step(data)
    assert figures == {}
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


def test_load_step_without_ringing():
    figures, _ = measure.load_step(step_data(0.02, 0.2))
    assert figures["ring_cycles"] == 0
    assert figures["ring_cycles_release"] == 0
    assert figures["undershoot_mv"] == pytest.approx(20.0, rel=0.01)


def test_ringing_after_the_release_is_its_own_figure():
    # 20 mV rings after the fall at 25 us, with no ringing after the step
    data = step_data(0.02, 0.2)
    time = data["time"]
    after = time > 26e-6
    data["vout"] = data["vout"] + np.where(after, 0.02 * np.cos(2 * math.pi * (time - 26e-6) / 1e-6)
                                           * np.exp(-(time - 26e-6) / 1e-6), 0.0)
    figures, _ = measure.load_step(data)
    assert figures["ring_cycles"] == 0
    assert 2 <= figures["ring_cycles_release"] <= 5


def test_ringing_after_the_step_leaves_the_release_figure():
    figures, _ = measure.load_step(step_data(0.05, 3))
    assert 2 <= figures["ring_cycles"] <= 5
    assert figures["ring_cycles_release"] == 0


def test_load_without_a_step_fails():
    data = step_data(0.02, 1)
    data["iset"] = np.full_like(data["time"], 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.load_step(data)


# Spectra

def noise_run(frequency, density, level=1.2):
    return {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, density), "vout_op": np.full_like(frequency, level)}


def resistor_table(frequency, gain, conductance):
    return {"frequency": frequency, "resistor_gain": np.full_like(frequency, gain), "resistor_conductance": np.full_like(frequency, conductance)}


def resistor_run(frequency, gain, conductance):
    return {"R_f": resistor_table(frequency, gain, conductance)}


def test_noise_of_a_flat_density():
    frequency = np.logspace(3, 7, 401)
    figures, _ = measure.noise(noise_run(frequency, 100e-9), resistor_run(frequency, 0.0, 1e-7), 27.0)
    assert figures["vn_uvrms"] == pytest.approx(100e-9 * math.sqrt(990e3) * 1e6, rel=1e-6)


@pytest.mark.parametrize("level", [0.0, 1.24])
def test_noise_of_a_dead_output_prints_no_figure(level):
    # An output held at 0 V reads a few uVrms, which would pass
    frequency = np.logspace(3, 7, 401)
    figures, notes = measure.noise(noise_run(frequency, 2.5e-9, level), resistor_run(frequency, 0.0, 1e-7), 27.0)
    assert figures == {}
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


def test_noise_without_the_operating_point_fails():
    frequency = np.logspace(3, 7, 41)
    circuit = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 100e-9)}
    with pytest.raises(measure.MeasureError):
        measure.noise(circuit, resistor_run(frequency, 0.0, 1e-7), 27.0)


def test_noise_adds_the_resistor_in_power():
    frequency = np.logspace(4, 6, 201)
    # 1 MOhm through a gain of 1 Ohm at 300 K: 4kT/R is 1.657e-26 A2/Hz, times 990 kHz
    figures, _ = measure.noise(noise_run(frequency, 100e-9), resistor_run(frequency, 1e6, 1e-6), 300 - 273.15)
    added = 4 * 1.380649e-23 * 300 * 1e-6 * 1e12 * 990e3
    assert figures["vn_resistor_uvrms"] == pytest.approx(math.sqrt(added) * 1e6, rel=1e-6)
    assert figures["vn_uvrms"] == pytest.approx(math.sqrt(added + (100e-9) ** 2 * 990e3) * 1e6, rel=1e-6)


def test_noise_adds_two_resistors_in_power():
    frequency = np.logspace(4, 6, 201)
    one = resistor_table(frequency, 1e6, 1e-6)
    two = resistor_table(frequency, 2e6, 0.5e-6)
    _, _, first = measure.noise_power(noise_run(frequency, 1e-9), {"R_f": one}, 27.0)
    _, _, both = measure.noise_power(noise_run(frequency, 1e-9), {"R_f": one, "the tail filter": two}, 27.0)
    # the second carries half the conductance through twice the gain, so twice the power
    assert np.allclose(both, 3 * first)


def test_noise_needs_a_resistor():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_run(frequency, 1e-9), {}, 27.0)


def test_noise_without_the_tail_filter_run_fails(tmp_path):
    frequency = np.logspace(4, 6, 21)
    write_table(tmp_path / "noise.dat", noise_run(frequency, 1e-9))
    write_table(tmp_path / "noise_resistor.dat", resistor_table(frequency, 1.0, 1e-7))
    assert measure.main(["noise", "--folder", str(tmp_path), "--temp", "27"]) == 1


def test_noise_power_gives_both_densities():
    frequency = np.logspace(3, 7, 41)
    circuit = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 100e-9)}
    _, power, thermal = measure.noise_power(circuit, resistor_run(frequency, 1e6, 1e-6), 300 - 273.15)
    assert np.allclose(power, 1e-14)
    assert np.allclose(thermal, 4 * 1.380649e-23 * 300 * 1e-6 * 1e12)


def test_noise_runs_on_other_frequencies_fail():
    frequency = np.logspace(4, 6, 201)
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_run(frequency, 1e-9), resistor_run(frequency[:-1], 1.0, 1e-7), 27.0)


def test_noise_run_too_short_fails():
    frequency = np.logspace(4, 5, 101)
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_run(frequency, 1e-9), resistor_run(frequency, 1.0, 1e-7), 27.0)


def test_noise_without_a_temperature_fails(tmp_path, monkeypatch):
    frequency = np.logspace(4, 6, 21)
    write_table(tmp_path / "noise.dat", noise_run(frequency, 1e-9))
    write_table(tmp_path / "noise_resistor.dat", resistor_table(frequency, 1.0, 1e-7))
    write_table(tmp_path / "noise_tail.dat", resistor_table(frequency, 2.0, 1e-7))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert measure.main(["noise", "--folder", str(tmp_path)]) == 1
    assert measure.main(["noise", "--folder", str(tmp_path), "--temp", "27"]) == 0


def supply_run(frequency, level=1.2):
    return {"frequency": frequency, "vout": np.full(frequency.shape, 0.01 + 0j), "vout_op": np.full_like(frequency, level)}


def test_psrr_of_a_known_gain():
    figures, _ = measure.psrr(supply_run(np.logspace(1, 8, 141)))
    assert figures["psrr_db"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_psrr_of_a_dead_output_prints_no_figure(level):
    figures, notes = measure.psrr(supply_run(np.logspace(1, 8, 141), level))
    assert figures == {}
    assert notes


def test_psrr_without_the_operating_point_fails(tmp_path):
    frequency = np.logspace(1, 8, 141)
    write_table(tmp_path / "psrr.dat", {"frequency": frequency, "vout": np.full(frequency.shape, 0.01 + 0j)})
    assert measure.main(["psrr", "--folder", str(tmp_path)]) == 1


def power_down_run(level=1.2, ready_at=12.2e-6):
    """EN from 1 to 14 us, READY at ready_at, 80 uA while on and 1.5 uA once off."""
    time = np.linspace(0, 21e-6, 2101)
    enable = np.where((time > 1e-6) & (time < 14e-6), 1.8, 0.0)
    ready = np.where((time > ready_at) & (time < 14e-6), 1.8, 0.0)
    vout = np.where((time > 3e-6) & (time < 14e-6), level, 0.0)
    supply = np.where(time < 14e-6, -80e-6, -1.5e-6)
    return {"time": time, "ivin": supply, "vout": vout, "en": enable, "ready": ready}


def test_power_down_current_is_positive_into_the_supply():
    figures, _ = measure.power_down(power_down_run())
    assert figures["ipd_ua"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("level, ready_at", [(0.0, 12.2e-6), (1.5, 12.2e-6), (1.2, 15e-6)])
def test_power_down_of_a_dead_circuit_prints_no_current(level, ready_at):
    figures, notes = measure.power_down(power_down_run(level, ready_at))
    assert figures == {}
    assert notes


def test_power_down_without_an_enable_pulse_fails():
    data = power_down_run()
    data["en"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.power_down(data)


def settling_run(tail, floor, stop, ripple=5e-6):
    """power_down_run to stop, with floor plus tail(seconds after EN falls) once off, and a 16 MHz ripple.

    The ripple is far larger than the floor, so only a mean over whole clock periods reads the floor.
    """
    time = np.arange(0, stop + 1e-12, 62.5e-9 / 16)
    data = power_down_run()
    data = {name: np.interp(time, data["time"], values) for name, values in data.items()}
    data["time"] = time
    after = np.clip(time - 14e-6, 0, None)
    phase = 2 * math.pi * time / 62.5e-9
    off = floor + tail(after) + ripple * (np.sin(phase) + 0.5 * np.sin(2 * phase + 1))
    data["ivin"] = -np.where(time < 14e-6, 80e-6, off)
    return data


def exponential(amplitude, tau):
    return lambda after: amplitude * np.exp(-after / tau)


def reciprocal(charge, offset):
    return lambda after: charge / (after + offset)


def test_power_down_settles_from_an_exponential():
    # 20 uA falling with 5 us onto 0.5 uA comes within 0.05 uA when 20 exp(-t / 5 us) = 0.05
    figures, notes = measure.power_down(settling_run(exponential(20e-6, 5e-6), 0.5e-6, 94e-6))
    print(f"power-down from an exponential: {figures}")
    assert figures["ipd_ua"] == pytest.approx(0.5 + 20 * 2.5 * (math.exp(-0.8) - math.exp(-1.2)), rel=1e-4)
    assert figures["ipd_settled_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["t_pd_settle_us"] == pytest.approx(5 * math.log(400), abs=0.02)
    assert any("0.5 uA over the last 2 us" in note for note in notes)


def test_power_down_settles_from_a_reciprocal():
    # 0.5 pC / (t + 1 us) onto 0.3 uA, which still carries 5 nA at the end of 100 us
    charge, offset, floor = 0.5e-12, 1e-6, 0.3e-6
    figures, _ = measure.power_down(settling_run(reciprocal(charge, offset), floor, 114e-6))
    print(f"power-down from a reciprocal: {figures}")
    settled = floor + charge * math.log((100e-6 + offset) / (98e-6 + offset)) / 2e-6
    assert figures["ipd_settled_ua"] == pytest.approx(settled * 1e6, rel=1e-4)
    expected = charge / (1.1 * settled - floor) - offset
    assert figures["t_pd_settle_us"] == pytest.approx(expected * 1e6, rel=2e-3)


@pytest.mark.parametrize("tail, stop", [(reciprocal(5e-12, 1e-6), 114e-6), (exponential(20e-6, 10e-6), 54e-6)])
def test_power_down_that_has_not_settled_prints_no_settled_current(tail, stop):
    # The reciprocal's last two 2 us windows differ by 0.3% of the floor, yet it still carries 50 nA
    figures, notes = measure.power_down(settling_run(tail, 0.3e-6, stop))
    assert "ipd_settled_ua" not in figures and "t_pd_settle_us" not in figures
    assert "ipd_ua" in figures
    assert any("has not settled" in note for note in notes)


def test_power_down_settling_waits_for_a_late_excursion():
    # 0.2 uA from 60 to 61 us keeps the 1 us mean out of the band until its centre passes 61.25 us
    data = settling_run(exponential(20e-6, 5e-6), 0.5e-6, 94e-6)
    data["ivin"] = np.where((data["time"] > 60e-6) & (data["time"] < 61e-6), data["ivin"] - 0.2e-6, data["ivin"])
    figures, _ = measure.power_down(data)
    assert figures["t_pd_settle_us"] == pytest.approx(61.25 - 14, abs=0.02)


def test_power_down_settling_of_a_short_run_prints_no_figure():
    time = np.linspace(0, 17e-6, 1701)
    figures, notes = measure.power_down_settling(time, np.full_like(time, 0.3e-6), 14e-6)
    assert figures == {}
    assert any("too soon" in note for note in notes)


def test_power_down_without_a_supply_current_fails():
    data = settling_run(exponential(20e-6, 5e-6), 0.5e-6, 94e-6)
    del data["ivin"]
    with pytest.raises(measure.MeasureError):
        measure.power_down(data)


def test_main_prints_the_settled_power_down_current(tmp_path, capsys):
    write_table(tmp_path / "power_down.dat", settling_run(exponential(20e-6, 5e-6), 0.5e-6, 94e-6))
    assert measure.main(["power_down", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ipd_settled_ua"]) == pytest.approx(0.5, rel=1e-3)
    assert float(printed["t_pd_settle_us"]) == pytest.approx(5 * math.log(400), abs=0.02)


def test_main_fails_on_a_power_down_run_cut_short(tmp_path):
    # A run stopped while writing leaves its last row short
    path = write_table(tmp_path / "power_down.dat", settling_run(exponential(20e-6, 5e-6), 0.5e-6, 94e-6))
    text = path.read_text()
    path.write_text(text[:text.rindex(" ")])
    assert measure.main(["power_down", "--folder", str(tmp_path)]) == 1


def power_off_run(vout=0.0, ready=0.0, pin_ff=5.0):
    """EN low, a 16 MHz clock of 1.8 V whose pin takes pin_ff a rising edge, 0.6 uA from VIN."""
    time = np.linspace(0, 3e-6, 30001)
    phase = (time % 62.5e-9) / 62.5e-9
    clock = np.where(phase < 0.5, 1.8, 0.0)
    rising = (phase < 4e-9 / 62.5e-9)
    current = np.where(rising, pin_ff * 1e-15 * 1.8 / 4e-9, 0.0)
    current = current - np.where((phase > 0.5) & (phase < 0.5 + 4e-9 / 62.5e-9), pin_ff * 1e-15 * 1.8 / 4e-9, 0.0)
    return {"time": time, "ivin": np.full(time.shape, -0.6e-6), "vout": np.full(time.shape, vout),
            "ready": np.full(time.shape, ready), "clk": clock, "iclk": current}


def test_power_off_current_and_clock_pin():
    figures, notes = measure.power_off(power_off_run())
    assert notes == []
    assert figures["ipd_ua"] == pytest.approx(0.6, rel=1e-6)
    assert figures["clock_pin_ff"] == pytest.approx(5.0, rel=0.05)


@pytest.mark.parametrize("vout, ready, pin_ff", [(0.5, 0.0, 5.0), (0.0, 1.8, 5.0), (0.0, 0.0, 0.0)])
def test_power_off_of_a_macro_not_held_off_prints_no_current(vout, ready, pin_ff):
    figures, notes = measure.power_off(power_off_run(vout, ready, pin_ff))
    assert figures == {}
    assert notes


def test_power_off_without_a_clock_fails():
    data = power_off_run()
    data["clk"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.power_off(data)
    del data["iclk"]
    with pytest.raises(measure.MeasureError):
        measure.power_off(data)


def filter_run(tau=0.3e-6, level=0.6, final=0.6):
    """The reference steps to level at 1 us and VREF_F follows with one time constant to final."""
    time = np.linspace(0, 8e-6, 80001)
    source = np.where(time >= 1e-6, level, 0.0)
    filtered = np.where(time >= 1e-6, final * (1 - np.exp(-(time - 1e-6) / tau)), 0.0)
    return {"time": time, "vref_f": filtered, "vref_source": source}


def test_filter_settles_in_its_time_constants():
    figures, notes = measure.filter_settle(filter_run())
    assert notes == []
    assert figures["t_settle_us"] == pytest.approx(0.3 * math.log(1000), rel=0.01)


def test_filter_far_from_the_reference_prints_no_time():
    figures, notes = measure.filter_settle(filter_run(final=0.5))
    assert figures == {}
    assert notes


def test_filter_without_a_reference_step_fails():
    data = filter_run()
    data["vref_source"] = np.full_like(data["time"], 0.6)
    with pytest.raises(measure.MeasureError):
        measure.filter_settle(data)


# Discharge

def discharge_run(level=1.2, tau=0.4e-6):
    time = np.linspace(0, 8e-6, 4001)
    enable = np.where(time < 2.001e-6, 1.8, 0.0)
    vout = np.where(time < 2.001e-6, level, level * np.exp(-(time - 2.001e-6) / tau))
    return {"time": time, "vout": vout, "ldo_en": enable}


def test_discharge_time_of_an_exponential():
    figures, _ = measure.discharge(discharge_run())
    assert figures["discharge_us"] == pytest.approx(0.4 * math.log(120), rel=2e-3)


@pytest.mark.parametrize("level", [0.005, 1.0])
def test_discharge_of_a_dead_output_prints_no_time(level):
    figures, notes = measure.discharge(discharge_run(level))
    assert figures == {}
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


def test_discharge_that_never_empties_prints_no_time():
    figures, notes = measure.discharge(discharge_run(tau=5e-6))
    assert figures == {}
    assert notes


def test_discharge_without_an_enable_edge_fails():
    data = discharge_run()
    data["ldo_en"] = np.full_like(data["time"], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.discharge(data)


# Bias start-up

def bias_data(final, tau, design=2e-6):
    time = np.linspace(0, 4e-6, 4001)
    enable = np.where(time > 1e-6, 1.8, 0.0)
    current = np.where(time > 1e-6, final * (1 - np.exp(-(time - 1e-6) / tau)), 0.0)
    return {"time": time, "ibias": current, "enable": enable, "design": np.full_like(time, design)}


def test_bias_startup_time_of_an_exponential():
    figures, _ = measure.bias_startup(bias_data(2e-6, 0.1e-6))
    assert figures["t_start_us"] == pytest.approx(0.1 * math.log(10), rel=0.01)
    assert figures["ibias_ua"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("final", [3.5e-12, 4.5e-6])
def test_bias_far_from_its_design_value_prints_no_time(final):
    figures, notes = measure.bias_startup(bias_data(final, 0.1e-6))
    assert "t_start_us" not in figures
    assert notes


def test_bias_without_an_enable_edge_fails():
    data = bias_data(2e-6, 0.1e-6)
    data["enable"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.bias_startup(data)


def test_psrr_reads_both_frequencies_from_a_falling_rejection():
    frequency = np.logspace(3, 7, 81)
    # 40 dB up to 10 kHz, then 20 dB a decade less
    vout = 0.01 * np.maximum(frequency / 1e4, 1.0) + 0j
    figures, _ = measure.psrr({"frequency": frequency, "vout": vout, "vout_op": np.full(frequency.shape, 1.2)})
    assert figures["psrr_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["psrr_1mhz_db"] == pytest.approx(0.0, abs=1e-6)


def test_psrr_run_short_of_1mhz_fails():
    frequency = np.logspace(3, 5.5, 51)
    with pytest.raises(measure.MeasureError):
        measure.psrr({"frequency": frequency, "vout": np.full(frequency.shape, 0.1 + 0j),
                      "vout_op": np.full(frequency.shape, 1.2)})


# Line step

def line_data(up, down, level=1.2, base=1.8):
    """A 100 mV supply step at 5 and 45 us, with the output moving by up and down (V) on its edges."""
    time = np.linspace(0, 85e-6, 85001)
    supply = np.interp(time, [0, 5e-6, 6e-6, 45e-6, 46e-6, 85e-6], [base, base, base + 0.1, base + 0.1, base, base])
    vout = np.full_like(time, level)
    vout += np.where(time > 6e-6, up * np.exp(-(time - 6e-6) / 1e-6), 0.0)
    vout += np.where(time > 46e-6, -down * np.exp(-(time - 46e-6) / 1e-6), 0.0)
    vout += np.where((time > 5e-6) & (time <= 6e-6), up * (time - 5e-6) / 1e-6, 0.0)
    vout += np.where((time > 45e-6) & (time <= 46e-6), -down * (time - 45e-6) / 1e-6, 0.0)
    return {"time": time, "vout": vout, "vin": supply}


@pytest.mark.parametrize("up, down", [(0.03, 0.012), (0.012, 0.03)])
def test_line_takes_the_larger_excursion(up, down):
    print(f"line step: {up * 1e3:.3g} mV up, {down * 1e3:.3g} mV down")
    figures, notes = measure.line(line_data(up, down))
    assert figures["vout_step_mv"] == pytest.approx(30.0, rel=1e-3)
    assert notes


def test_line_sees_a_dip_on_the_rising_edge():
    figures, _ = measure.line(line_data(-0.02, 0.005))
    assert figures["vout_step_mv"] == pytest.approx(20.0, rel=1e-3)


def test_line_dead_output_prints_no_step():
    figures, notes = measure.line(line_data(0.03, 0.03, level=0.02))
    assert "vout_step_mv" not in figures
    assert any("outside" in note for note in notes)


def test_line_without_a_step_fails():
    data = line_data(0.01, 0.01)
    data["vin"] = np.full_like(data["time"], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.line(data)


def test_line_step_that_never_returns_fails():
    data = line_data(0.01, 0.01)
    data["vin"] = np.where(data["time"] > 45e-6, 1.9, data["vin"])
    with pytest.raises(measure.MeasureError):
        measure.line(data)


def test_line_without_a_supply_column_fails():
    data = line_data(0.01, 0.01)
    del data["vin"]
    with pytest.raises(measure.MeasureError):
        measure.line(data)


def test_line_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.line(measure.read_table(CASES / "line_short_row.dat"))


def test_main_runs_the_line_step(tmp_path):
    write_table(tmp_path / "line.dat", line_data(0.02, 0.01))
    assert measure.main(["line", "--folder", str(tmp_path)]) == 0


# Oscillator

def oscillator_data(frequency, swing, current=450e-6, rise=2e-9, stop=40e-9, step=0.5e-12):
    """A sine across the tank whose swing grows from 5 mV and settles after about 10 ns."""
    time = np.arange(0, stop, step)
    envelope = swing / (1 + (swing / 5e-3 - 1) * np.exp(-time / rise))
    across = envelope * np.sin(2 * math.pi * frequency * time)
    return {"time": time, "outp": 1.2 + across / 2, "outn": 1.2 - across / 2, "isupply": np.full_like(time, current)}


def test_oscillation_frequency_of_a_sine():
    result, notes = measure.oscillation(oscillator_data(2.4015e9, 0.44))
    print(f"oscillation: {result['frequency_hz'] / 1e9:.7f} GHz, settled from {result['settled_s'] * 1e9:.3g} ns")
    assert not notes
    assert result["frequency_hz"] == pytest.approx(2.4015e9, rel=1e-7)
    assert result["swing_v"] == pytest.approx(0.44, rel=1e-3)
    assert result["current_a"] == pytest.approx(450e-6, rel=1e-9)
    assert 8e-9 < result["settled_s"] < 20e-9


def test_oscillation_current_is_taken_after_start_up():
    data = oscillator_data(2.4e9, 0.44)
    data["isupply"] = np.where(data["time"] < 5e-9, 300e-6, 450e-6)
    result, _ = measure.oscillation(data)
    assert result["current_a"] == pytest.approx(450e-6, rel=1e-9)


@pytest.mark.parametrize("swing", [0.0, 1e-6])
def test_dead_oscillator_gives_no_frequency(swing):
    data = oscillator_data(2.4e9, 0.44)
    data["outp"] = 1.2 + swing * np.sin(2 * math.pi * 2.4e9 * data["time"])
    data["outn"] = np.full_like(data["time"], 1.2)
    result, notes = measure.oscillation(data)
    assert result is None
    assert notes


def test_oscillator_that_dies_away_gives_no_frequency():
    data = oscillator_data(2.4e9, 0.44)
    across = 0.3 * np.exp(-data["time"] / 5e-9) * np.sin(2 * math.pi * 2.4e9 * data["time"])
    data["outp"], data["outn"] = 1.2 + across / 2, 1.2 - across / 2
    result, notes = measure.oscillation(data)
    assert result is None
    assert notes


def test_oscillator_far_from_its_band_gives_no_frequency():
    result, notes = measure.oscillation(oscillator_data(1.2e9, 0.44))
    assert result is None
    assert any("GHz" in note for note in notes)


def test_oscillation_without_a_current_fails():
    data = oscillator_data(2.4e9, 0.44)
    del data["isupply"]
    with pytest.raises(measure.MeasureError):
        measure.oscillation(data)


def test_oscillation_garbled_data_fails():
    with pytest.raises(measure.MeasureError):
        measure.oscillation(measure.read_table(CASES / "oscillator_garbled.dat"))


# Pushing and carrier noise

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_pushing_of_known_frequencies(order):
    supplies = np.array([1.18, 1.20, 1.22])[order]
    assert measure.pushing(supplies, 2.4e9 + 18e6 * (supplies - 1.2)) == pytest.approx(18e6, rel=1e-9)
    assert measure.pushing(supplies, 2.4e9 - 36e6 * (supplies - 1.2)) == pytest.approx(-36e6, rel=1e-9)


def test_pushing_fits_a_straight_line():
    supplies = [1.18, 1.20, 1.22]
    # 10 kHz of bow about a 20 MHz/V line leaves the slope alone
    frequencies = [2.4e9 - 0.4e6 + 10e3, 2.4e9 - 20e3, 2.4e9 + 0.4e6 + 10e3]
    assert measure.pushing(supplies, frequencies) == pytest.approx(20e6, rel=1e-9)


@pytest.mark.parametrize("supplies, frequencies", [([1.2, 1.2], [2.4e9, 2.401e9]), ([1.18, 1.2], [2.4e9]),
                                                   ([1.18, 1.2, 1.22], [2.4e9, math.nan, 2.401e9])])
def test_pushing_without_a_slope_fails(supplies, frequencies):
    with pytest.raises(measure.MeasureError):
        measure.pushing(supplies, frequencies)


def test_carrier_noise_against_a_hand_value():
    # (18 MHz/V x 47 nV)^2 / (2 x (1 MHz)^2) is 3.58e-13 per Hz
    assert measure.carrier_noise(18e6, 47e-9, 1e6) == pytest.approx(-124.46, abs=0.01)
    assert measure.carrier_noise(-36e6, 47e-9, 1e6) == pytest.approx(-124.46 + 20 * math.log10(2), abs=0.01)
    assert measure.carrier_noise(18e6, 47e-9, 2e6) == pytest.approx(-124.46 - 20 * math.log10(2), abs=0.01)


def test_carrier_noise_without_a_density_fails():
    with pytest.raises(measure.MeasureError):
        measure.carrier_noise(18e6, 0.0, 1e6)


def test_density_at_adds_the_resistor():
    frequency = np.logspace(5, 7, 101)
    density = np.where(frequency < 5e5, 100e-9, 40e-9)
    circuit = {"frequency": frequency, "onoise_spectrum": density}
    # 1 MOhm through 1 Ohm at 300 K adds 4kT/R, 1.657e-26 V2/Hz
    value = measure.density_at(circuit, resistor_run(frequency, 1e6, 1e-6), 300 - 273.15, 1e6)
    assert value == pytest.approx(math.sqrt(40e-9 ** 2 + 4 * 1.380649e-23 * 300 * 1e-6 * 1e12), rel=1e-6)


def test_density_at_outside_the_run_fails():
    frequency = np.logspace(4, 5.5, 31)
    circuit = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 40e-9)}
    with pytest.raises(measure.MeasureError):
        measure.density_at(circuit, resistor_run(frequency, 1.0, 1e-7), 27.0, 1e6)
