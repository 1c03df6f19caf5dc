# Characterisation figure tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import characterise  # noqa: E402
import measure  # noqa: E402
import plot_figures  # noqa: E402
from test_measure import write_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Dropout

def dropout_sweep(headroom=0.1, top=1.2, slope=2e-3, step=-1e-3):
    """VIN from 1.98 V down, VOUT at top with a small line slope, and headroom below VIN once VIN runs short."""
    supply = np.arange(1.98, 0.9999, step)
    regulated = top + slope * (supply - 1.98)
    return {"vin": supply, "vout": np.minimum(regulated, supply - headroom)}


@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_dropout_of_a_known_headroom(slope):
    # VOUT falls 1% below its 1.2 V at the top, to 1.188 V, with VIN 100 mV above it
    figures, notes = measure.dropout(dropout_sweep(slope=slope))
    print(f"dropout: {figures['dropout_mv']:.3f} mV at VIN {figures['vin_dropout_v']:.4f} V")
    assert figures["dropout_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["vin_dropout_v"] == pytest.approx(1.288, abs=1e-5)
    assert notes


def test_dropout_of_twice_the_headroom():
    figures, _ = measure.dropout(dropout_sweep(headroom=0.2))
    assert figures["dropout_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["vin_dropout_v"] == pytest.approx(1.388, abs=1e-5)


def test_dropout_takes_the_first_fall_from_the_top():
    # A 2% dip from 1.71 to 1.69 V comes before the knee, so it sets the dropout
    data = dropout_sweep(slope=0.0)
    data["vout"] = np.where(np.abs(data["vin"] - 1.7) < 0.0105, 1.2 * 0.98, data["vout"])
    figures, _ = measure.dropout(data)
    assert figures["vin_dropout_v"] == pytest.approx(1.71, abs=1.5e-3)


@pytest.mark.parametrize("top", [0.0, 1.25])
def test_dropout_of_a_dead_output_prints_no_figure(top):
    figures, notes = measure.dropout(dropout_sweep(top=top))
    assert figures == {}
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


def test_dropout_that_never_falls_prints_no_figure():
    data = dropout_sweep(headroom=-0.5)
    figures, notes = measure.dropout(data)
    assert figures == {}
    assert any("never fell" in note for note in notes)


def test_dropout_of_a_rising_sweep_fails():
    data = dropout_sweep()
    with pytest.raises(measure.MeasureError):
        measure.dropout({"vin": data["vin"][::-1], "vout": data["vout"][::-1]})


def test_dropout_without_vin_fails():
    with pytest.raises(measure.MeasureError):
        measure.dropout({"vout": dropout_sweep()["vout"]})


def test_dropout_garbled_data_fails(tmp_path):
    (tmp_path / "dropout.dat").write_text((CASES / "garbled.dat").read_text())
    assert measure.main(["dropout", "--folder", str(tmp_path)]) == 1


def test_main_prints_the_dropout(tmp_path, capsys):
    write_table(tmp_path / "dropout.dat", dropout_sweep(headroom=0.2, slope=0.0))
    assert measure.main(["dropout", "--folder", str(tmp_path)]) == 0
    assert "dropout_mv = 200" in capsys.readouterr().out


# Output impedance

def tank(frequency, resistance=50.0, inductance=1e-6, peak=1e6):
    """Impedance of a parallel RLC tank, which peaks at exactly resistance at peak Hz."""
    s = 2j * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * peak) ** 2 * inductance)
    return 1 / (1 / resistance + 1 / (s * inductance) + s * capacitance)


def zout_run(impedance, frequency, level=1.2):
    return {"frequency": frequency, "zout_ohm": np.abs(impedance), "zout_deg": np.degrees(np.unwrap(np.angle(impedance))),
            "vout_op": np.full_like(frequency, level)}


def test_zout_of_a_tank():
    frequency = np.logspace(2, 8, 241)
    figures, notes = measure.zout(zout_run(tank(frequency), frequency))
    print(f"zout: {figures}")
    assert not notes
    for name, point in (("zout_1khz_ohm", 1e3), ("zout_100khz_ohm", 100e3), ("zout_1mhz_ohm", 1e6)):
        assert figures[name] == pytest.approx(abs(tank(np.array([point]))[0]), rel=2e-3)
    assert figures["zout_1khz_ohm"] == pytest.approx(2 * math.pi * 1e3 * 1e-6, rel=1e-3)
    assert figures["zout_peak_ohm"] == pytest.approx(50.0, rel=0.02)
    assert figures["zout_peak_khz"] == pytest.approx(1000.0, rel=0.02)


@pytest.mark.parametrize("low, high", [(20.0, 50.0), (50.0, 20.0)])
def test_zout_peak_is_the_higher_of_two(low, high):
    frequency = np.logspace(2, 8, 241)
    impedance = tank(frequency, low, peak=100e3) + tank(frequency, high, peak=10e6)
    figures, _ = measure.zout(zout_run(impedance, frequency))
    expected = 100.0 if low > high else 10e3
    assert figures["zout_peak_khz"] == pytest.approx(expected, rel=0.05)
    assert figures["zout_peak_ohm"] == pytest.approx(max(low, high), rel=0.05)


def test_zout_with_the_current_reversed_fails():
    frequency = np.logspace(2, 8, 241)
    with pytest.raises(measure.MeasureError, match="flows out of VOUT"):
        measure.zout(zout_run(-tank(frequency), frequency))


def test_zout_of_a_bare_capacitor_prints_no_peak():
    frequency = np.logspace(2, 8, 241)
    figures, notes = measure.zout(zout_run(1 / (2j * math.pi * frequency * 100e-12), frequency))
    assert "zout_peak_ohm" not in figures
    assert figures["zout_1mhz_ohm"] == pytest.approx(1 / (2 * math.pi * 1e6 * 100e-12), rel=1e-3)
    assert any("no peak" in note for note in notes)


def test_zout_with_a_negative_output_resistance_is_noted():
    # 1 Ohm less than the tank, so a current into VOUT lowers it at low frequencies
    frequency = np.logspace(2, 8, 241)
    figures, notes = measure.zout(zout_run(tank(frequency) - 1.0, frequency))
    assert figures["zout_1khz_ohm"] == pytest.approx(1.0, rel=1e-3)
    assert any("rises with the load current" in note for note in notes)


@pytest.mark.parametrize("level", [0.0, 1.3])
def test_zout_of_a_dead_output_prints_no_figure(level):
    frequency = np.logspace(2, 8, 241)
    figures, notes = measure.zout(zout_run(tank(frequency), frequency, level))
    assert figures == {}
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


@pytest.mark.parametrize("low, high", [(2, 7.5), (3.5, 8)])
def test_zout_short_run_fails(low, high):
    frequency = np.logspace(low, high, 141)
    with pytest.raises(measure.MeasureError, match="must rise in frequency"):
        measure.zout(zout_run(tank(frequency), frequency))


def test_zout_of_a_signed_magnitude_fails():
    frequency = np.logspace(2, 8, 241)
    data = zout_run(tank(frequency), frequency)
    data["zout_ohm"] = tank(frequency).real
    data["zout_ohm"][-1] = -data["zout_ohm"][-1]
    with pytest.raises(measure.MeasureError):
        measure.zout(data)


def test_zout_without_the_operating_point_fails(tmp_path):
    frequency = np.logspace(2, 8, 241)
    data = zout_run(tank(frequency), frequency)
    del data["vout_op"]
    write_table(tmp_path / "zout.dat", data)
    assert measure.main(["zout", "--folder", str(tmp_path)]) == 1


def test_output_impedance_plot_is_written(tmp_path):
    frequency = np.logspace(2, 8, 241)
    folders = []
    for corner in ("tt", "ss_cold"):
        for load, resistance in (("10u", 500.0), ("450u", 50.0)):
            folder = tmp_path / f"{corner}_iload_{load}"
            folder.mkdir()
            write_table(folder / "zout.dat", zout_run(tank(frequency, resistance), frequency))
            folders.append(folder)
    plot_figures.output_impedance(folders, tmp_path / "output_impedance.png", "test run")
    assert (tmp_path / "output_impedance.png").stat().st_size > 0


def test_output_impedance_plot_of_a_dead_output_fails(tmp_path):
    frequency = np.logspace(2, 8, 241)
    folder = tmp_path / "tt_iload_10u"
    folder.mkdir()
    write_table(folder / "zout.dat", zout_run(tank(frequency), frequency, level=0.0))
    with pytest.raises(measure.MeasureError, match="no zout_peak_ohm"):
        plot_figures.output_impedance([folder], tmp_path / "output_impedance.png", "test run")
    assert not (tmp_path / "output_impedance.png").exists()


# Collected table

def test_point_folders_are_named_as_signoff_names_them():
    # Names of folders that signoff sim wrote
    load_step = characterise.Run("load_step", {"t_edge": ["1u"], "iload": ["10u"], "iload_high": ["450u"]}, ())
    assert characterise.point_folder(load_step, "tt", load_step.conditions()[0]).name == "tt_iload_10u_iload_high_450u_t_edge_1u"
    stability = characterise.Run("stability", {"iload": ["10u"]}, (), samples=30)
    assert characterise.point_folder(stability, "ff_hot", stability.conditions()[0], 7).name == "ff_hot_iload_10u_sample_7"
    probe = characterise.Run("zout", {"vref": ["0.6"], "temp": ["27"], "iload": ["450u"]}, ())
    assert characterise.point_folder(probe, "tt", probe.conditions()[0]).name == "tt_iload_450u_temp_27.0_vref_0.6"


def figure_value(run, corner, name, sample):
    """A distinct value for each figure, corner and sample."""
    return 10.0 * characterise.CORNERS.index(corner) + len(name) + (sample or 0) * 0.5


def write_runs(root, runs, order=1):
    for run in runs:
        folder = root / f"tildo.sim.{run.bench}"
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
        for condition in run.conditions():
            for corner in characterise.CORNERS:
                for sample in [None] + list(range(1, run.samples + 1)):
                    point = folder / characterise.point_folder(run, corner, condition, sample)
                    point.mkdir(parents=True)
                    drawn = sample and (sample if order > 0 else run.samples + 1 - sample)
                    lines = [f"measure: {run.bench} from {point}", "note: a note"]
                    lines += [f"{name} = {figure_value(run, corner, name, drawn):.6g}" for name in run.figures]
                    (point / "post.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_table_of_every_run(tmp_path, order):
    write_runs(tmp_path, characterise.RUNS, order)
    text = characterise.table(characterise.RUNS, tmp_path, "test runs")
    print(text.splitlines()[0])
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by scripts/characterise.py from the runs (test runs): signoff sim signoff/tildo.toml dropout")
    assert "--at t_edge=100n" in lines[0] and "--samples 30" in lines[0] and "--at clock_stop=0,1" in lines[0]
    assert lines[1] == "bench,figure,conditions,statistic,unit,tt,ss_cold,ff_hot"
    assert "dropout,dropout_mv,iload=450u,,mV,10,20,30" in lines
    assert "power_down,t_pd_settle_us,clock_stop=1,,us,14,24,34" in lines
    # pm_deg is 6 at tt plus half the sample's number, 1 to 30, in either order
    assert "stability,pm_deg,iload=10u,nominal,deg,6,16,26" in lines
    assert "stability,pm_deg,iload=10u,least of 30 samples,deg,6.5,16.5,26.5" in lines
    assert "stability,pm_deg,iload=10u,greatest of 30 samples,deg,21,31,41" in lines
    assert "stability,pm_deg,iload=10u,mean of 30 samples,deg,13.75,23.75,33.75" in lines


def test_missing_run_fails_without_a_table(tmp_path, capsys):
    write_runs(tmp_path, [run for run in characterise.RUNS if run.bench != "zout"])
    out = tmp_path / "characterisation.csv"
    assert characterise.main(["--runs", str(tmp_path), "--out", str(out)]) == 1
    said = capsys.readouterr().err
    assert "signoff sim signoff/tildo.toml zout --corner tt,ss_cold,ff_hot --at iload=10u,450u" in said
    assert not out.exists()


def test_missing_point_fails(tmp_path):
    write_runs(tmp_path, characterise.RUNS)
    point = tmp_path / "tildo.sim.stability" / "spec" / "stability" / "ss_cold_iload_10u_sample_17" / "post.log"
    point.unlink()
    with pytest.raises(characterise.CharacteriseError, match="ss_cold_iload_10u_sample_17/post.log is missing"):
        characterise.table(characterise.RUNS, tmp_path, "")


def test_missing_figure_fails_with_the_notes(tmp_path):
    write_runs(tmp_path, characterise.RUNS)
    path = tmp_path / "tildo.sim.power_down" / "spec" / "power_down" / "ff_hot_clock_stop_1.0" / "post.log"
    path.write_text("note: READY never rose\nipd_settled_ua = 1.5\n")
    with pytest.raises(characterise.CharacteriseError, match=r"gives no t_pd_settle_us \(READY never rose\)"):
        characterise.table(characterise.RUNS, tmp_path, "")


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, characterise.RUNS)
    path = tmp_path / "tildo.sim.dropout" / "spec" / "dropout" / "tt_iload_450u" / "post.log"
    path.write_text("dropout_mv = 6x4\nvin_dropout_v = 1.25\n")
    with pytest.raises(characterise.CharacteriseError, match="is no number"):
        characterise.table(characterise.RUNS, tmp_path, "")


def test_unfinished_run_fails(tmp_path):
    write_runs(tmp_path, characterise.RUNS)
    (tmp_path / "tildo.sim.load_step" / "spec" / "values.csv").unlink()
    with pytest.raises(characterise.CharacteriseError, match="holds no finished run"):
        characterise.table(characterise.RUNS, tmp_path, "")
