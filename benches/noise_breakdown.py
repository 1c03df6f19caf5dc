#!/usr/bin/env python3
"""Tildo output noise by source"""

import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_bench import ROOT, start  # noqa: E402
from measure import (CARRIER_OFFSET, MeasureError, density_at, noise, noise_power, operating_output,  # noqa: E402
                     read_resistors, read_table, report, window_note)

DECKS = ROOT / "benches" / "noise_breakdown"
SCHEMATICS = ROOT / "cells"

# Bench parts above the leaf blocks
LEVELS = ["benches/include/load.spice", "benches/include/quiet.spice"]

# Drawn blocks, whose devices are named after their schematics, and the spares that only give conductances
DRAWN = ("tildo_core", "tildo_filter", "tildo_bias", "tildo_discharge")
SPARES = ("xspare", "xspare_core")

# Frequencies of the breakdown, and how closely its sources must add up to the total
POINT = CARRIER_OFFSET
BAND = (10e3, 1e6)
TOLERANCE = 0.01
RANKED = 10

COLUMNS = ["source", "type", "devices", "density_1mhz_nv", "share_1mhz_pct", "integrated_uvrms", "share_band_pct"]


@dataclass
class Device:
    name: str
    model: str
    pins: list
    params: dict


@dataclass
class Source:
    power: np.ndarray
    devices: int
    kind: str


def read_spectra(path):
    """Frequency and the output density (V/sqrt(Hz)) of each noise element, from wrdata of noise1's vectors.

    A vector whose name extends another's by one ".name" or "_name" is a generator of that element, and the
    element's density must be the power sum of its generators.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    names = lines[0].split()
    if len(lines) < 3 or "frequency" not in names:
        raise MeasureError(f"{path} holds no noise spectra")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: rows do not match the header of {len(names)} names")

    # Take each vector once, since wrdata writes the scale twice
    vectors = {}
    for index, name in enumerate(names):
        if name in vectors and not np.array_equal(vectors[name], rows[:, index]):
            raise MeasureError(f"{path}: two different columns are named {name}")
        vectors[name] = rows[:, index]
    outputs = {name: values for name, values in vectors.items()
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    if not outputs:
        raise MeasureError(f"{path} holds no element's noise, which needs the summary argument of .noise")

    # Sort the generators under their elements
    members = {}
    for name in outputs:
        for separator in "._":
            owner = name.rsplit(separator, 1)[0]
            if owner != name and owner in outputs:
                members.setdefault(owner, []).append(name)
                break
    generators = {name for names in members.values() for name in names}
    elements = {}
    for name, density in outputs.items():
        if name in generators:
            continue
        if np.any(density < 0):
            raise MeasureError(f"{name} is negative")
        if name in members:
            summed = sum(outputs[member] ** 2 for member in members[name])
            if not np.allclose(density ** 2, summed, rtol=1e-4, atol=1e-30):
                raise MeasureError(f"the generators of {name} do not add up to it")
        elements[name[len("onoise") + 1:]] = density
    return vectors["frequency"], elements


def element_path(element):
    """Instance path of a noise element, without the letter that ngspice puts before a subcircuit's element."""
    parts = element.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(texts):
    """Subcircuits by name (ports and instances), and the instances of the top level, from SPICE texts."""
    subckts, top = {}, []
    instances = top
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                instances = []
                subckts[words[1]] = ([word for word in words[2:] if "=" not in word], instances)
            elif words[0] == ".ends":
                instances = top
            elif words[0].startswith("x") and len(words) > 2:
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                instances.append(Device(words[0], plain[-1], plain[:-1], params))
    return subckts, top


def flatten(subckts, cell, path=(), nets=None):
    """Devices of a cell below its subcircuits, named by path, with inner nets named as an extraction names them."""
    ports, instances = subckts[cell]
    nets = nets or {port: port for port in ports}
    devices = []
    for device in instances:
        pins = [nets.get(pin, "_".join(path + (pin,))) for pin in device.pins]
        if device.model in subckts:
            inner = dict(zip(subckts[device.model][0], pins))
            devices += flatten(subckts, device.model, path + (device.name,), inner)
        else:
            devices.append(Device(".".join(path + (device.name,)), device.model, pins, device.params))
    return devices


def source_key(path, subckts, top):
    """An element's path down to the first instance that is no subcircuit of the netlists, which is its device.

    The whole path is kept under a top instance that the netlists do not hold, so that no two devices merge.
    """
    instances = {device.name: device for device in top}
    if path[0] not in instances:
        return tuple(path)
    for depth, name in enumerate(path):
        device = instances.get(name)
        if device is None or device.model not in subckts:
            return tuple(path[:depth + 1])
        instances = {inner.name: inner for inner in subckts[device.model][1]}
    return tuple(path)


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def shape(device):
    """Model, width and length, with a kit resistor's width taken from its model's name (res_xhigh_po_0p35)."""
    found = re.fullmatch(r"(.*__res_\w+?)_(\d+)p(\d+)", device.model)
    if found:
        return found[1], float(f"{found[2]}.{found[3]}"), number(device.params.get("l"))
    return device.model, number(device.params.get("w")), number(device.params.get("l"))


def swappable(model):
    """The pins that may trade places (drain and source, or a resistor's ends), or None for other devices."""
    if "fet" in model:
        return 0, 2
    if "__res_" in model:
        return 0, 1
    return None


def is_dummy(device):
    pair = swappable(device.model)
    return pair is not None and len(device.pins) > 2 and len(set(device.pins[:pair[1] + 1])) == 1


def same_shape(device, candidate):
    """Whether a simulated device can be a finger or unit of a schematic device, by model and size alone."""
    model, width, length = shape(device)
    wanted_model, wanted_width, wanted_length = shape(candidate)
    if swappable(model) is None or model != wanted_model or len(device.pins) != len(candidate.pins):
        return False
    if None in (width, length, wanted_width, wanted_length) or not math.isclose(length, wanted_length, rel_tol=1e-6):
        return False
    if "__res_" in model:
        return math.isclose(width, wanted_width, rel_tol=1e-6)
    return width <= wanted_width * (1 + 1e-6)


def orientations(candidate):
    """A schematic device's pins, and with drain and source (or a resistor's ends) traded."""
    first, second = swappable(candidate.model)
    swapped = list(candidate.pins)
    swapped[first], swapped[second] = swapped[second], swapped[first]
    return [list(candidate.pins), swapped]


def fits(pins, wanted, binding, taken):
    """Whether simulated pins can be wanted schematic pins, under the nets bound so far.

    Pins tied together must be tied in both, a bound net must meet its own schematic net, and an unbound
    net must meet a schematic net that no other net holds.
    """
    for index, net in enumerate(pins):
        for other in range(index):
            if (net == pins[other]) != (wanted[index] == wanted[other]):
                return False
        if binding.get(net, wanted[index]) != wanted[index] or (net not in binding and wanted[index] in taken):
            return False
    return True


def match(devices, schematic):
    """Schematic candidates of each simulated device of a cell, binding nets as a layout-versus-schematic check does.

    Nets that carry a schematic name start bound to it. A net is bound wherever every candidate of a device
    agrees on it, and the search repeats until no net is added, so that an extraction that lost its labels
    is still matched through its neighbours.
    """
    names = {pin for device in schematic for pin in device.pins}
    binding = {pin: pin for device in devices for pin in device.pins if pin in names}
    shapes = {device.name: [candidate for candidate in schematic if same_shape(device, candidate)]
              for device in devices}
    while True:
        taken = set(binding.values())
        found, added = {}, False
        for device in devices:
            options = [(candidate, pins) for candidate in shapes[device.name] for pins in orientations(candidate)
                       if fits(device.pins, pins, binding, taken)]
            found[device.name] = sorted({candidate.name for candidate, _ in options})

            # Bind the nets that every option agrees on
            for index, net in enumerate(device.pins):
                targets = {pins[index] for _, pins in options}
                if net not in binding and len(targets) == 1 and not targets & taken:
                    binding[net] = targets.pop()
                    taken.add(binding[net])
                    added = True
        if not added:
            return found


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def size(device):
    _, width, length = shape(device)
    if width is None or length is None:
        return short(device.model)
    return f"{short(shape(device)[0])} {width:g}/{length:g}"


def unit_names(schematic):
    """Each schematic device's name, without the number that tells the units of one device apart (xin_ref1 to 4)."""
    stems = {}
    for device in schematic:
        stems.setdefault(re.sub(r"\d+$", "", device.name), []).append(device.name)
    return {name: stem if len(names) > 1 else name for stem, names in stems.items() for name in names}


def describe(top, devices, schematic):
    """Readable name and type of each simulated device of a drawn block, after the schematic device it is part of."""
    units = unit_names(schematic)
    sizes = {device.name: size(device) for device in schematic}
    real = [device for device in devices if not is_dummy(device)]
    found = match(real, schematic)
    names = {}
    for device in devices:
        if is_dummy(device):
            names[device.name] = f"{top} dummies ({short(shape(device)[0])})", size(device)
        elif not found[device.name]:
            names[device.name] = f"{top}.{device.name} ({' '.join(device.pins)})", size(device)
        else:
            units_found = sorted({units[name] for name in found[device.name]})
            names[device.name] = f"{top}.{' or '.join(units_found)}", sizes[found[device.name][0]]
    return names


class Namer:
    """Readable names of noise elements, from the simulated netlists and the schematics."""

    def __init__(self, simulated, schematics, drawn=DRAWN):
        self.subckts, self.top = read_subckts(simulated)
        self.models = {device.name: device.model for device in self.top}
        schematic_subckts, _ = read_subckts(schematics)
        self.devices, self.names = {}, {}
        for cell in drawn:
            if cell not in self.subckts:
                continue
            devices = flatten(self.subckts, cell)
            self.devices[cell] = {device.name: device for device in devices}
            if cell in schematic_subckts:
                top = [name for name, model in self.models.items() if model == cell and name not in SPARES]
                for name in top:
                    self.names[name] = describe(name, devices, flatten(schematic_subckts, cell))

    def name(self, element):
        """Source name, type and key of an element."""
        key = source_key(element_path(element), self.subckts, self.top)
        top, inner = key[0], ".".join(key[1:])
        cell = self.models.get(top)
        if top in SPARES:
            return "bench spares", "bench", key
        if top in self.names and inner in self.names[top]:
            return *self.names[top][inner], key
        if cell in self.devices and inner in self.devices[cell]:
            return f"{top}.{inner}", size(self.devices[cell][inner]), key
        if cell in self.subckts and inner:
            found = [device for device in self.subckts[cell][1] if device.name == inner]
            if found:
                return ".".join(key), size(found[0]), key
        return ".".join(key), cell or "bench element", key


def group(elements, namer):
    """Output power spectra (V^2/Hz) by source, each the power sum of its elements."""
    sources, seen = {}, {}
    for element, density in sorted(elements.items()):
        label, kind, key = namer.name(element)
        if label not in sources:
            sources[label] = Source(np.zeros_like(density), 0, kind)
            seen[label] = set()
        sources[label].power = sources[label].power + density ** 2
        if key not in seen[label]:
            seen[label].add(key)
            sources[label].devices += 1
    return sources


def added_resistors(columns, resistors, temperature):
    """The filter resistors that .noise leaves out, as sources of their own."""
    sources = {}
    for name, table in resistors.items():
        _, _, thermal = noise_power(columns, {name: table}, temperature)
        resistance = 1 / float(np.mean(table["resistor_conductance"]))
        sources[f"{name} (added)"] = Source(thermal, 1, f"{resistance / 1e6:.3g} MOhm thermal")
    return sources


def breakdown(frequency, powers, point=POINT, band=BAND):
    """Power at point (V^2/Hz) and over band (V^2) of each source, from its output power spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the noise run must reach {point:.4g} Hz")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"the noise run must span {band[0]:.4g} to {band[1]:.4g} Hz")
    chosen = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    result = {}
    for source, power in powers.items():
        power = np.asarray(power, dtype=float)
        if power.shape != frequency.shape:
            raise MeasureError(f"{source} has {power.size} points, not {frequency.size}")
        result[source] = (float(np.interp(math.log10(point), np.log10(frequency), power)),
                          float(np.trapezoid(power[chosen], frequency[chosen])))
    return result


def add_up(result, point_total, band_total, tolerance=TOLERANCE):
    """Fail unless the sources' powers add up to the totals, at the point and over the band."""
    for index, total, where in ((0, point_total, "at 1 MHz"), (1, band_total, "over the band")):
        summed = sum(values[index] for values in result.values())
        if not total > 0 or abs(summed / total - 1) > tolerance:
            raise MeasureError(f"the sources add up to {summed:.4g} against a total of {total:.4g} {where}, "
                               f"beyond {tolerance:.0%}")


def ranking(result, index):
    """Sources from the largest to the smallest, at the point (index 0) or over the band (index 1)."""
    return sorted(result, key=lambda source: (-result[source][index], source))


def table_rows(result, sources, point_total, band_total):
    rows = []
    for source in ranking(result, 0):
        at_point, over_band = result[source]
        rows.append({"source": source, "type": sources[source].kind, "devices": sources[source].devices,
                     "density_1mhz_nv": f"{math.sqrt(at_point) * 1e9:.4g}",
                     "share_1mhz_pct": f"{at_point / point_total * 100:.3g}",
                     "integrated_uvrms": f"{math.sqrt(over_band) * 1e6:.4g}",
                     "share_band_pct": f"{over_band / band_total * 100:.3g}"})
    return rows


def write_breakdown(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def print_ranking(title, result, index, total, unit, scale):
    print(f"{title}, of {math.sqrt(total) * scale:.4g} {unit} in all:")
    for place, source in enumerate(ranking(result, index)[:RANKED], 1):
        power = result[source][index]
        print(f"  {place:2d}  {source:<44s} {math.sqrt(power) * scale:8.4g} {unit}  {power / total * 100:5.1f}%")


def summarize(folder, temperature, namer):
    """Figures, notes and breakdown of one run, from the files that its deck wrote in folder.

    The breakdown is None when the output lies outside its window.
    """
    columns, resistors = read_table(folder / "noise.dat"), read_resistors(folder)
    note = window_note({"VOUT at rest": operating_output(columns)})
    if note:
        return {}, [note], None

    # Name and group the sources
    frequency, elements = read_spectra(folder / "noise_sources.dat")
    if len(frequency) != len(columns["frequency"]) or not np.allclose(frequency, columns["frequency"], rtol=1e-9):
        raise MeasureError("the spectra and the total must share their frequencies")
    print(f"noise_breakdown: {len(elements)} noise elements", file=sys.stderr)
    sources = group(elements, namer)
    sources.update(added_resistors(columns, resistors, temperature))
    print(f"noise_breakdown: {len(sources)} sources", file=sys.stderr)

    # Sum the sources against the totals of the noise row and the carrier bench
    result = breakdown(frequency, {source: values.power for source, values in sources.items()})
    point_total = density_at(columns, resistors, temperature, POINT) ** 2
    figures, notes = noise(columns, resistors, temperature)
    band_total = (figures["vn_uvrms"] * 1e-6) ** 2
    add_up(result, point_total, band_total)
    figures = {"vn_1mhz_nv": math.sqrt(point_total) * 1e9, "vn_uvrms": figures["vn_uvrms"],
               "sources_1mhz_pct": sum(values[0] for values in result.values()) / point_total * 100,
               "sources_band_pct": sum(values[1] for values in result.values()) / band_total * 100}
    return figures, notes, (result, sources, point_total, band_total)


def main():
    try:
        bench, folder, temperature = start("noise_breakdown", DECKS, LEVELS)
    except MeasureError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1

    try:
        # Run the noise with a summary at every frequency
        _, seconds = bench.spice("sources")
        print(f"note: the noise run took {seconds:.1f} CPU-s")
        simulated = [Path(bench.tokens["@NETLIST@"]).read_text(), (folder / "sources.sp").read_text()]
        simulated += [(ROOT / level).read_text() for level in LEVELS]
        namer = Namer(simulated, [path.read_text() for path in sorted(SCHEMATICS.glob("*.spice"))])
        figures, notes, found = summarize(folder, temperature, namer)
        if found:
            result, sources, point_total, band_total = found
            write_breakdown(folder / "breakdown.csv", table_rows(result, sources, point_total, band_total))
    except (MeasureError, OSError) as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1

    # Print the largest sources, from a working output only
    if found:
        print_ranking("Largest at 1 MHz", result, 0, point_total, "nV/sqrt(Hz)", 1e9)
        print_ranking("Largest from 10 kHz to 1 MHz", result, 1, band_total, "uVrms", 1e6)
        notes = [f"the breakdown of {len(sources)} sources is in {folder / 'breakdown.csv'}"] + notes
    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
