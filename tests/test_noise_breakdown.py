# Noise breakdown tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_breakdown  # noqa: E402
from noise_breakdown import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# Powers (1e-18 V^2/Hz) at 10 kHz, 100 kHz and 1 MHz in tests/cases/noise_sources.dat
DEVICE = "m.xcore.x1.msky130_fd_pr__nfet_01v8"
HEAD = "r.xcore.x2.x0.rhead"
SOURCE = "rref_source"
POWERS = {DEVICE: [4225, 625, 265], HEAD: [400, 400, 400], SOURCE: [25, 25, 25]}

# Trapezoids over 10 kHz to 1 MHz, in 1e-18 V^2
BAND_POWERS = {DEVICE: 0.5 * (4225 + 625) * 9e4 + 0.5 * (625 + 265) * 9e5, HEAD: 400 * 990e3, SOURCE: 25 * 990e3}


def spectra():
    return noise_breakdown.read_spectra(CASES / "noise_sources.dat")


def rewrite(tmp_path, change):
    """The test spectra with one column changed, in a file of their own."""
    lines = (CASES / "noise_sources.dat").read_text().strip().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    change(names, rows)
    path = tmp_path / "noise_sources.dat"
    path.write_text("\n".join([" ".join(names)] + [" ".join(row) for row in rows]) + "\n")
    return path


# Spectra of ngspice's summary

def test_spectra_hold_each_element_once():
    frequency, elements = spectra()
    print(f"elements: {sorted(elements)}")
    assert np.allclose(frequency, [1e4, 1e5, 1e6], rtol=1e-9, atol=0)
    assert sorted(elements) == sorted(POWERS)
    for element, powers in POWERS.items():
        assert np.allclose(elements[element] ** 2, np.array(powers) * 1e-18, rtol=1e-8, atol=0)


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise_breakdown.read_spectra(tmp_path / "absent.dat")


def test_garbled_spectra_fail():
    with pytest.raises(MeasureError):
        noise_breakdown.read_spectra(CASES / "garbled.dat")


def test_short_row_fails(tmp_path):
    path = rewrite(tmp_path, lambda names, rows: rows[1].pop())
    with pytest.raises(MeasureError):
        noise_breakdown.read_spectra(path)


def test_spectra_without_a_summary_fail(tmp_path):
    # A .noise line without its summary argument writes only the totals
    keep = {"frequency", "inoise_spectrum", "onoise_spectrum", "vout_op"}

    def drop(names, rows):
        chosen = [index for index, name in enumerate(names) if name in keep]
        names[:] = [names[index] for index in chosen]
        rows[:] = [[row[index] for index in chosen] for row in rows]

    with pytest.raises(MeasureError):
        noise_breakdown.read_spectra(rewrite(tmp_path, drop))


def test_element_that_its_generators_do_not_make_fails(tmp_path):
    def halve(names, rows):
        index = names.index(f"onoise.{DEVICE}.id")
        rows[2][index] = f"{float(rows[2][index]) / 2:.9e}"

    with pytest.raises(MeasureError):
        noise_breakdown.read_spectra(rewrite(tmp_path, halve))


def test_negative_element_fails(tmp_path):
    def negate(names, rows):
        for name in (f"onoise_{SOURCE}", f"onoise_{SOURCE}_thermal"):
            rows[0][names.index(name)] = "-5.0e-09"

    with pytest.raises(MeasureError):
        noise_breakdown.read_spectra(rewrite(tmp_path, negate))


def test_element_paths_drop_the_type_letter():
    assert noise_breakdown.element_path(DEVICE) == ["xcore", "x1", "msky130_fd_pr__nfet_01v8"]
    assert noise_breakdown.element_path(HEAD) == ["xcore", "x2", "x0", "rhead"]
    assert noise_breakdown.element_path(SOURCE) == ["rref_source"]


# Sums and order

def test_breakdown_of_known_spectra():
    frequency, elements = spectra()
    result = noise_breakdown.breakdown(frequency, {name: density ** 2 for name, density in elements.items()})
    print(f"breakdown: {result}")
    for element in POWERS:
        assert result[element][0] == pytest.approx(POWERS[element][2] * 1e-18, rel=1e-8)
        assert result[element][1] == pytest.approx(BAND_POWERS[element] * 1e-18, rel=1e-8)
    noise_breakdown.add_up(result, 690e-18, sum(BAND_POWERS.values()) * 1e-18)


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_in_both_orders(reverse):
    # The 1/f device is second at 1 MHz and first over the band
    frequency, elements = spectra()
    names = sorted(elements, reverse=reverse)
    result = noise_breakdown.breakdown(frequency, {name: elements[name] ** 2 for name in names})
    assert noise_breakdown.ranking(result, 0) == [HEAD, DEVICE, SOURCE]
    assert noise_breakdown.ranking(result, 1) == [DEVICE, HEAD, SOURCE]


def test_sources_short_of_the_total_fail():
    frequency, elements = spectra()
    del elements[SOURCE]
    result = noise_breakdown.breakdown(frequency, {name: density ** 2 for name, density in elements.items()})
    with pytest.raises(MeasureError):
        noise_breakdown.add_up(result, 690e-18, sum(BAND_POWERS.values()) * 1e-18)


@pytest.mark.parametrize("point, band", [(1.02, 1.0), (1.0, 0.98)])
def test_sources_off_either_total_fail(point, band):
    frequency, elements = spectra()
    result = noise_breakdown.breakdown(frequency, {name: density ** 2 for name, density in elements.items()})
    with pytest.raises(MeasureError):
        noise_breakdown.add_up(result, 690e-18 * point, sum(BAND_POWERS.values()) * 1e-18 * band)


def test_sources_without_a_total_fail():
    with pytest.raises(MeasureError):
        noise_breakdown.add_up({"a": (0.0, 0.0)}, 0.0, 0.0)


def test_breakdown_takes_the_band_alone():
    # A flat 1e-16 V^2/Hz from 1 kHz to 10 MHz holds 990 kHz of it in the band
    frequency = np.logspace(3, 7, 201)
    result = noise_breakdown.breakdown(frequency, {"a": np.full(201, 1e-16), "b": 1e-16 * 1e6 / frequency})
    assert result["a"] == pytest.approx((1e-16, 1e-16 * 990e3), rel=1e-9)
    assert result["b"][0] == pytest.approx(1e-16, rel=1e-9)


def test_breakdown_short_of_1mhz_fails():
    frequency = np.logspace(4, 5, 11)
    with pytest.raises(MeasureError):
        noise_breakdown.breakdown(frequency, {"a": np.ones(11)})


def test_breakdown_of_a_spectrum_on_other_points_fails():
    frequency = np.logspace(4, 6, 11)
    with pytest.raises(MeasureError):
        noise_breakdown.breakdown(frequency, {"a": np.ones(10)})


def test_shares_in_the_table():
    result = {"a": (3e-18, 6e-12), "b": (1e-18, 2e-12)}
    sources = {name: noise_breakdown.Source(np.zeros(1), 1, "") for name in result}
    rows = noise_breakdown.table_rows(result, sources, 4e-18, 8e-12)
    assert [row["source"] for row in rows] == ["a", "b"]
    assert float(rows[0]["share_1mhz_pct"]) == pytest.approx(75)
    assert float(rows[1]["share_band_pct"]) == pytest.approx(25)
    assert float(rows[0]["density_1mhz_nv"]) == pytest.approx(np.sqrt(3), rel=1e-3)
    assert float(rows[1]["integrated_uvrms"]) == pytest.approx(np.sqrt(2), rel=1e-3)


# Names after the schematic

def namer():
    bench = "xdut vin 0 out in block\nrbench out 0 1k\n"
    return noise_breakdown.Namer([(CASES / "noise_extracted.spice").read_text(), bench],
                                 [(CASES / "noise_schematic.spice").read_text()], drawn=("block",))


@pytest.mark.parametrize("element, name", [
    ("m.xdut.x1.msky130_fd_pr__pfet_01v8", "xdut.xamp.xpair"),
    ("m.xdut.x2.msky130_fd_pr__pfet_01v8", "xdut.xamp.xpair"),
    ("m.xdut.x3.msky130_fd_pr__nfet_01v8_lvt", "xdut.xamp.xstage2"),
    ("m.xdut.x7.msky130_fd_pr__nfet_01v8_lvt", "xdut.xamp.xmirror"),
    ("r.xdut.x4.x0.rhead", "xdut.xload"),
    ("r.xdut.x5.x0.rend1", "xdut.xamp.xres_b"),
    ("r.xdut.x6.x0.rend1", "xdut.xamp.xres_a"),
    ("m.xdut.x9.msky130_fd_pr__nfet_01v8_lvt", "xdut.xamp.xdiode_ref"),
    ("m.xdut.x10.msky130_fd_pr__nfet_01v8_lvt", "xdut.xamp.xdiode_fb"),
    ("m.xdut.x11.msky130_fd_pr__nfet_01v8_lvt", "xdut.xamp.xpull"),
    ("m.xdut.x12.msky130_fd_pr__nfet_01v8_lvt", "xdut.xamp.xcopy_ref"),
    ("m.xdut.x13.msky130_fd_pr__pfet_01v8_lvt", "xdut.xamp.xkeep_diode"),
    ("m.xdut.x14.msky130_fd_pr__pfet_01v8_lvt", "xdut.xamp.xkeep_load"),
    ("m.xdut.x0.msky130_fd_pr__pfet_01v8", "xdut dummies (pfet_01v8)"),
    ("m.xdut.x8.msky130_fd_pr__nfet_01v8", "xdut.x8 (out vss vss vss)"),
    ("rbench", "rbench"),
])
def test_extracted_devices_take_their_schematic_names(element, name):
    # The diodes x9 and x10 are told apart only through the mirrors x11 and x12 on their nets, and
    # x13 from x14 only by its tied gate
    assert namer().name(element)[0] == name


def test_fingers_add_in_power():
    elements = {"m.xdut.x1.msky130_fd_pr__pfet_01v8": np.array([3e-9, 4e-9]),
                "m.xdut.x2.msky130_fd_pr__pfet_01v8": np.array([4e-9, 3e-9]),
                "rbench": np.array([1e-9, 1e-9])}
    sources = noise_breakdown.group(elements, namer())
    assert sorted(sources) == ["rbench", "xdut.xamp.xpair"]
    assert np.allclose(sources["xdut.xamp.xpair"].power, [25e-18, 25e-18], rtol=1e-9, atol=0)
    assert sources["xdut.xamp.xpair"].devices == 2
    assert sources["xdut.xamp.xpair"].kind == "pfet_01v8 20/1"


# Whole runs

def run_folder(folder, level=1.2, resistor_gain=0.0):
    """A run folder with the test spectra, their total and the tables of the filter resistors."""
    frequency, elements = spectra()
    total = np.sqrt(sum(density ** 2 for density in elements.values()))
    rows = [f"{point:.9e} {density:.9e} {level:.9e}" for point, density in zip(frequency, total)]
    (folder / "noise.dat").write_text("\n".join(["frequency onoise_spectrum vout_op"] + rows) + "\n")
    for name in ("noise_resistor.dat", "noise_tail.dat"):
        rows = [f"{point:.9e} {resistor_gain:.9e} 1.0e-07" for point in frequency]
        (folder / name).write_text("\n".join(["frequency resistor_gain resistor_conductance"] + rows) + "\n")
    (folder / "noise_sources.dat").write_text((CASES / "noise_sources.dat").read_text())
    return folder


def test_run_of_known_spectra(tmp_path):
    figures, notes, found = noise_breakdown.summarize(run_folder(tmp_path), 27.0, noise_breakdown.Namer([], []))
    print(f"figures: {figures}")
    assert figures["vn_1mhz_nv"] == pytest.approx(np.sqrt(690), rel=1e-6)
    assert figures["vn_uvrms"] == pytest.approx(np.sqrt(sum(BAND_POWERS.values()) * 1e-18) * 1e6, rel=1e-6)
    assert figures["sources_1mhz_pct"] == pytest.approx(100, abs=0.01)
    result, sources, _, _ = found
    assert noise_breakdown.ranking(result, 1)[:2] == ["xcore.x1.msky130_fd_pr__nfet_01v8", "xcore.x2.x0.rhead"]
    assert sources["R_f (added)"].kind == "10 MOhm thermal"


def test_run_with_the_added_resistors(tmp_path):
    # 10 MOhm through 1 MOhm at 300 K adds 4kT/R times 1e12 to each point
    folder = run_folder(tmp_path, resistor_gain=1e6)
    figures, _, found = noise_breakdown.summarize(folder, 300 - 273.15, noise_breakdown.Namer([], []))
    added = 4 * 1.380649e-23 * 300 * 1e-7 * 1e12
    assert figures["vn_1mhz_nv"] == pytest.approx(np.sqrt(690e-18 + 2 * added) * 1e9, rel=1e-6)
    assert found[0]["the tail filter (added)"][0] == pytest.approx(added, rel=1e-6)
    assert figures["sources_band_pct"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("level", [0.0, 1.24])
def test_dead_output_gives_no_breakdown(tmp_path, level):
    figures, notes, found = noise_breakdown.summarize(run_folder(tmp_path, level), 27.0, noise_breakdown.Namer([], []))
    assert figures == {} and found is None
    assert any("outside 1.164 to 1.236 V" in note for note in notes)


def test_run_whose_sources_miss_the_total_fails(tmp_path):
    folder = run_folder(tmp_path)
    lines = (folder / "noise.dat").read_text().strip().split("\n")
    lines[1:] = [" ".join([words[0], f"{float(words[1]) * 1.1:.9e}", words[2]]) for words in map(str.split, lines[1:])]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        noise_breakdown.summarize(folder, 27.0, noise_breakdown.Namer([], []))


def test_run_without_its_spectra_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "noise_sources.dat").unlink()
    with pytest.raises(MeasureError):
        noise_breakdown.summarize(folder, 27.0, noise_breakdown.Namer([], []))


def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise_breakdown.main() == 1
