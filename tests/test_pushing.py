# Pushing bench figures

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pushing  # noqa: E402


def oscillator_runs(slope, supplies=pushing.SUPPLIES):
    return {supply: {"frequency_hz": 2.4e9 + slope * (supply - 1.2), "current_a": 450e-6 + 1e-3 * (supply - 1.2),
                     "swing_v": 0.44, "settled_s": 18e-9} for supply in supplies}


@pytest.mark.parametrize("slope", [18e6, -36e6])
def test_carrier_figures_of_a_working_circuit(slope):
    figures, notes = pushing.carrier_figures(oscillator_runs(slope), {"vout_step_mv": 30.0}, 1.2, 47e-9)
    print(f"carrier figures at {slope / 1e6:.3g} MHz/V: {figures}")
    assert figures["pushing_mhz_per_v"] == pytest.approx(slope / 1e6, rel=1e-9)
    assert figures["carrier_line_khz"] == pytest.approx(abs(slope) / 1e6 * 30.0, rel=1e-9)
    expected = -124.46 + 20 * math.log10(abs(slope) / 18e6)
    assert figures["carrier_noise_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["vn_1mhz_nv"] == pytest.approx(47.0, rel=1e-9)
    assert figures["f_osc_ghz"] == pytest.approx(2.4, rel=1e-9)
    assert figures["iosc_ua"] == pytest.approx(450.0, rel=1e-9)
    assert not notes


def test_dead_output_gives_no_carrier_figures():
    figures, notes = pushing.carrier_figures(oscillator_runs(18e6), {}, 0.02, 5e-9)
    assert figures["pushing_mhz_per_v"] == pytest.approx(18.0, rel=1e-9)
    assert not {"carrier_line_khz", "carrier_noise_dbc", "vn_1mhz_nv"} & set(figures)
    assert any("outside" in note for note in notes)


def test_dead_oscillator_gives_no_pushing():
    runs = oscillator_runs(18e6, supplies=(1.18, 1.20))
    figures, notes = pushing.carrier_figures(runs, {"vout_step_mv": 30.0}, 1.2, 47e-9)
    assert not {"pushing_mhz_per_v", "carrier_line_khz", "carrier_noise_dbc"} & set(figures)
    assert figures["vn_1mhz_nv"] == pytest.approx(47.0, rel=1e-9)
    assert notes


def test_oscillator_dead_at_its_operating_point_leaves_the_regulator_unrun():
    runs = oscillator_runs(18e6, supplies=(1.18, 1.22))
    figures, notes = pushing.carrier_figures(runs, {}, None, None)
    assert figures == {}
    assert len(notes) == 2


def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert pushing.main() == 1


def test_noise_run_without_its_output_level_fails():
    with pytest.raises(pushing.MeasureError):
        pushing.operating_output({"frequency": [1.0, 2.0], "onoise_spectrum": [1e-9, 1e-9]})
