# Logic testbench and packet figure tests

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CASE_BENCH = (["tests/cases/packet_measure_tb.sv", "model/tildo_packet.sv"], "packet_measure_tb")

# EN rises 15 ns after a clock fall, so the first gated rise follows 16.25 ns later. LDO_EN rises 18
# periods after that and READY 178.
EN_TO_LDO_EN_US = (16.25 + 18 * 62.5) * 1e-3
EN_TO_READY_US = (16.25 + 178 * 62.5) * 1e-3


def compile_program(bench, top, folder):
    program = folder / f"{top}.vvp"
    logic.compile_bench(bench, top, program, os.environ)
    return program


def run_program(program, top, plusargs, folder):
    wake = folder / f"{top}_wake.dat"
    wake.unlink(missing_ok=True)
    text = logic.run_bench(program, top, [*plusargs, f"+wake_file={wake}"], folder / f"{top}.log")
    return logic.packet_figures(text, wake)


# Figure reader

def test_read_figures_takes_each_named_line():
    text = "checking\nfailures = 3\n  unknown_outputs = 0\nbench_failures = 7\n"
    assert logic.read_figures(text, ["failures", "unknown_outputs"]) == {"failures": 3.0, "unknown_outputs": 0.0}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures("ran 10 checks\nfailures = 0\n", ["failures", "unknown_outputs"])


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures((CASES / "garbled_logic.log").read_text(), ["failures"])


def test_repeated_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures("failures = 0\nfailures = 2\n", ["failures"])


def test_nan_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures("vn_uvrms = nan\n", ["vn_uvrms"])


# Script

def test_benches_pass_on_the_sequencer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 0
    text = capsys.readouterr().out
    assert logic.read_figures(text, ["failures", "unknown_outputs"]) == {"failures": 0.0, "unknown_outputs": 0.0}
    checks = int(text.split("ran ")[1].split()[0])
    assert checks > 5000


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert logic.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_compile_failure_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate([(["tests/cases/broken_tb.sv"], "broken_tb", ["failures"])], tmp_path, [], os.environ)


def test_bench_without_its_figure_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate([(["tests/cases/silent_tb.sv"], "silent_tb", ["failures"])], tmp_path, [], os.environ)


def test_no_figure_is_printed_when_one_bench_lacks_its_own(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    silent = (["tests/cases/silent_tb.sv"], "silent_tb", ["unknown_outputs"])
    monkeypatch.setattr(logic, "BENCHES", [logic.BENCHES[0], silent])
    assert logic.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_plusargs_need_the_packet(capsys):
    with pytest.raises(SystemExit):
        logic.main(["+t_rise_us=2"])
    with pytest.raises(SystemExit):
        logic.main(["--packet", "t_rise_us=2"])


# Wake-up record of the packet

def write_record(path, time, vout, enable, ready):
    rows = [f"{moment:.9e} {value:.9e} {int(high)} {int(done)}" for moment, value, high, done in zip(time, vout, enable, ready)]
    path.write_text("time vout en ready\n" + "\n".join(rows) + "\n")
    return path


def record(path, rise=2e-6, ready_at=13e-6, fall=40e-6, excursion=None):
    """A wake-up record: a ramp to 1.2 V from 3 to 5 us, with a 1.5 V excursion from excursion to 0.2 us later."""
    time = np.round(np.arange(rise, fall + 1e-12, 10e-9), 12)
    vout = np.clip((time - 3e-6) / 2e-6, 0, 1) * 1.2
    if excursion is not None:
        vout = np.where((time >= excursion) & (time < excursion + 0.2e-6), 1.5, vout)
    enable = time < fall
    return write_record(path, time, vout, enable, time >= ready_at)


def test_wake_time_of_a_ramp(tmp_path):
    # The ramp crosses 0.99 x 1.2 V at 4.98 us, 2.98 us after EN
    assert logic.wake_time(record(tmp_path / "wake.dat")) == pytest.approx(2.98, abs=1e-6)


def test_wake_time_searches_to_the_fall_of_en(tmp_path):
    # An excursion long after READY still counts: it ends at 30.2 us, 28.2 us after EN
    wake = record(tmp_path / "wake.dat", excursion=30e-6)
    assert logic.wake_time(wake) == pytest.approx(28.2, abs=0.011)


def test_wake_time_takes_the_final_value_after_ready(tmp_path):
    # An excursion over READY's first 1 us lifts the final value to 1.26 V, so the ramp never settles
    with pytest.raises(MeasureError):
        logic.wake_time(record(tmp_path / "wake.dat", excursion=13.4e-6))


def test_wake_time_needs_1_us_after_ready(tmp_path):
    with pytest.raises(MeasureError):
        logic.wake_time(record(tmp_path / "wake.dat", ready_at=39.5e-6))


@pytest.mark.parametrize("name", ["packet_wake_no_ready.dat", "packet_wake_garbled.dat", "absent.dat"])
def test_bad_wake_record_fails(name):
    with pytest.raises(MeasureError):
        logic.wake_time(CASES / name)


def test_packet_without_its_record_fails(tmp_path):
    text = "vout_v = 1.2\nvn_uvrms = 70\nt_ready_us = 11.14\nvout_off_v = 0.001\n"
    with pytest.raises(logic.LogicError):
        logic.packet_figures(text, tmp_path / "absent.dat")


# Packet measurements on known signals

@pytest.fixture(scope="module")
def case_program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    return compile_program(*CASE_BENCH, folder), folder


def run_case(case_program, name):
    program, folder = case_program
    return run_program(program, CASE_BENCH[1], [f"+case={name}"], folder)


def test_wake_time_takes_the_last_exit_in_both_orders(case_program):
    # The output leaves 1.2 V +- 1% twice, the later time for 7.005 to 7.205 us, after a rise at 3 to 5 us
    # and EN at 2 us. The exits cross 1.188 V (from 1.17 V) or 1.212 V (from 1.5 V) after the 7.20 us sample.
    small_last = run_case(case_program, "big_first")
    big_last = run_case(case_program, "small_first")
    assert small_last["t_wake_us"] == pytest.approx(5.20 + 0.01 * 0.018 / 0.03, abs=1e-4)
    assert big_last["t_wake_us"] == pytest.approx(5.20 + 0.01 * 0.288 / 0.3, abs=1e-4)


def test_sine_in_band_reads_its_rms(case_program):
    figures = run_case(case_program, "in_band")
    assert figures["vn_uvrms"] == pytest.approx(1e3 / math.sqrt(2), rel=0.005)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["t_ready_us"] == pytest.approx(11.0, abs=1e-9)
    assert figures["vout_off_v"] == pytest.approx(1.2 * math.exp(-3.0 / 0.4), rel=0.005)
    # The final value is the mean over 13 to 14 us, where the 1 mV sine at 100 kHz averages 0.796 mV. The
    # ramp of 0.6 V/us from 3 us then crosses 0.99 of it 2 us after EN plus 1.98 x final / 1.2 us.
    final = 1.2 + 1e-3 * (math.cos(2.6 * math.pi) - math.cos(2.8 * math.pi)) / (0.2 * math.pi)
    assert figures["t_wake_us"] == pytest.approx(1.0 + 1.98 * final / 1.2, abs=2e-4)


def test_sines_outside_the_band_are_left_out(case_program):
    # 1 mV at 2 kHz and at 3 MHz would read 1000 uVrms without the band
    assert run_case(case_program, "out_of_band")["vn_uvrms"] < 20


@pytest.mark.parametrize("name", ["no_ready", "short_record"])
def test_incomplete_packet_gives_no_figures(case_program, name):
    with pytest.raises(logic.LogicError):
        run_case(case_program, name)


# Model over one packet

PACKETS = {
    "typical": [],
    "faster_rise": ["+t_rise_us=1.0"],
    "changed": ["+t_rise_us=3.2", "+tau_settle_us=0.6", "+vn_uvrms=140", "+f_noise_hz=5e6", "+vout_v=1.1",
                "+tau_discharge_us=0.8", "+seed=5"],
}


@pytest.fixture(scope="module")
def packets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("packet")
    bench, top, _ = logic.PACKET
    program = compile_program(bench, top, folder)
    return {name: run_program(program, top, plusargs, folder) for name, plusargs in PACKETS.items()}


def test_typical_packet(packets):
    figures = packets["typical"]
    assert figures["t_ready_us"] == pytest.approx(EN_TO_READY_US, abs=2e-3)
    assert figures["t_wake_us"] == pytest.approx(EN_TO_LDO_EN_US + 1.667 + 0.744 * math.log(10), abs=0.01)
    assert figures["vout_v"] == pytest.approx(1.199, abs=5e-4)
    assert figures["vn_uvrms"] == pytest.approx(46.7, rel=0.15)
    assert figures["vout_off_v"] == pytest.approx(1.199 * math.exp(-3.0 / 0.0717), rel=0.03)


def test_wake_time_follows_the_rise_time(packets):
    assert packets["faster_rise"]["t_wake_us"] - packets["typical"]["t_wake_us"] == pytest.approx(-0.667, abs=0.01)


def test_changed_parameters_move_their_figures(packets):
    figures = packets["changed"]
    assert figures["t_wake_us"] == pytest.approx(EN_TO_LDO_EN_US + 3.2 + 0.6 * math.log(10), abs=0.02)
    assert figures["vout_v"] == pytest.approx(1.1, abs=5e-4)
    assert figures["vn_uvrms"] == pytest.approx(140, rel=0.15)
    assert figures["vout_off_v"] == pytest.approx(1.1 * math.exp(-3.0 / 0.8), rel=0.03)
    assert figures["t_ready_us"] == pytest.approx(EN_TO_READY_US, abs=2e-3)


@pytest.mark.parametrize("plusarg", ["+t_rise_us=fast", "+tau_settle_us=-1", "+f_noise_hz=0"])
def test_bad_parameter_gives_no_figures(tmp_path, monkeypatch, capsys, plusarg):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--packet", plusarg]) == 1
    assert " = " not in capsys.readouterr().out
