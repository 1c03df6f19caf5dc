# Plot script tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_figures  # noqa: E402
from test_measure import write_table  # noqa: E402


def psrr_run(folder, names=("frequency", "vout", "vout_op"), level=1.2):
    folder.mkdir()
    frequency = np.logspace(3, 7, 81)
    vout = 0.01 * (1 + 1j * frequency / 1e5)
    write_table(folder / "psrr.dat", dict(zip(names, (frequency, vout, np.full_like(frequency, level)))))
    return folder


def test_psrr_plot_is_written(tmp_path):
    folder = psrr_run(tmp_path / "tt_iload_450u")
    plot_figures.psrr([folder], tmp_path / "psrr.png", "test run")
    assert (tmp_path / "psrr.png").stat().st_size > 0


def test_missing_column_fails_without_a_plot(tmp_path):
    folder = psrr_run(tmp_path / "tt_iload_450u", names=("frequency", "v_out"))
    with pytest.raises(plot_figures.measure.MeasureError, match="psrr.dat: the data lack vout"):
        plot_figures.psrr([folder], tmp_path / "psrr.png", "test run")
    assert not (tmp_path / "psrr.png").exists()


def test_dead_output_fails_without_a_plot(tmp_path):
    folder = psrr_run(tmp_path / "tt_iload_450u", level=0.0)
    with pytest.raises(plot_figures.measure.MeasureError, match="no psrr_db"):
        plot_figures.psrr([folder], tmp_path / "psrr.png", "test run")
    assert not (tmp_path / "psrr.png").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_figures.measure.MeasureError, match="noise.dat is missing"):
        plot_figures.noise_density(tmp_path, tmp_path / "noise_density.png", "test run")


def test_noise_needs_the_run_temperature(tmp_path):
    frequency = np.logspace(4, 6, 21)
    write_table(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-7),
                                         "vout_op": np.full_like(frequency, 1.2)})
    for name in ("noise_resistor.dat", "noise_tail.dat"):
        write_table(tmp_path / name, {"frequency": frequency, "resistor_gain": np.full_like(frequency, 1e6),
                                      "resistor_conductance": np.full_like(frequency, 1e-7)})
    with pytest.raises(plot_figures.measure.MeasureError, match="run.sp is missing"):
        plot_figures.noise_density(tmp_path, tmp_path / "noise_density.png", "test run")
    (tmp_path / "run.sp").write_text("* noise\n.temp 27\n.end\n")
    plot_figures.noise_density(tmp_path, tmp_path / "noise_density.png", "test run")
    assert (tmp_path / "noise_density.png").is_file()
