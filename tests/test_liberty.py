"""The shale Liberty files read with liberty-parser and held against the characterisation's JSON.

Run from the project's root with build/venv/bin/python -m pytest tests/test_liberty.py.
SHALE_LIBERTY_FIXTURES=1 runs it on the made-up tables of tests/cases/char/good instead,
from which char/liberty.tcl writes both libraries into a temporary folder.
"""

import atexit
import functools
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
PATCH = ROOT / "tests" / "faults" / "liberty_energy_doubled.patch"
FIXTURE_MODE = os.environ.get("SHALE_LIBERTY_FIXTURES", "") not in ("", "0")

CORNERS = {"tt_025C_1v80": {"vdd": 1.8, "temp": 25.0}, "ss_100C_1v60": {"vdd": 1.6, "temp": 100.0}}
CELLS = ("sh_clkdrv", "sh_clkdrv_2", "sh_dffr", "sh_dffsr")
SITE = (0.46, 3.40)
CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")

# The extracted clock pins came within 1% of the hand count; a factor of 2 either way falls well outside.
CLOCK_BAND = (0.75, 1.33)

# axis of a template variable: (name, quantity)
AXES = {
    "input_net_transition": ("slew", "time"),
    "input_transition_time": ("slew", "time"),
    "total_output_net_capacitance": ("load", "capacitance"),
    "constrained_pin_transition": ("constrained", "time"),
    "related_pin_transition": ("related", "time"),
}
ORDER = {"delay": ("slew", "load"), "constraint": ("constrained", "related"), "energy": ("slew", "load")}
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LibertyError(Exception):
    pass


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9)


# Reading the Liberty

def numbers(strings, where):
    """Every comma-separated number of the strings, strictly: one word that is no number fails the file."""
    rows = []
    for string in strings:
        words = [word.strip() for word in text(string).replace("\\\n", "").split(",")]
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LibertyError(f"{where}: {text(string)!r} holds something that is no number") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise LibertyError(f"{where}: {text(string)!r} is not finite")
    return rows


def scalar(value, where):
    try:
        number = float(text(value))
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text(value)!r} is no number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {text(value)!r} is not finite")
    return number


def unit(library, key, base):
    """Size of the library's unit of one quantity, in the JSON's unit (ns, pF, nW, V)."""
    value = library.get_attributes(key)
    if not value:
        raise LibertyError(f"the library has no {key}")
    value = value[0]
    if isinstance(value, list):
        scale, name = float(value[0]), text(value[1])
    else:
        match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text(value))
        if not match:
            raise LibertyError(f"{key} {text(value)!r} is not a unit")
        scale, name = float(match[1]), match[2]
    match = re.fullmatch(rf"([fpnum]?){base}", name, re.I if base != "s" else 0)
    if not match:
        raise LibertyError(f"{key} {name!r} is not a unit of {base}")
    prefix = match[1] if base != "F" else match[1].lower()
    return scale * PREFIX[prefix] / {"s": 1e-9, "F": 1e-12, "W": 1e-9, "V": 1.0}[base]


class Library:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LibertyError(f"no Liberty at {path}")
        try:
            self.group = parse_liberty(path.read_text())
        except Exception as error:
            raise LibertyError(f"{path} is not Liberty: {error}") from None
        if self.group.group_name != "library":
            raise LibertyError(f"{path} holds no library group")
        self.path = path
        self.name = text(self.group.args[0]) if self.group.args else ""
        self.units = {
            "time": unit(self.group, "time_unit", "s"),
            "capacitance": unit(self.group, "capacitive_load_unit", "F"),
            "leakage": unit(self.group, "leakage_power_unit", "W"),
            "voltage": unit(self.group, "voltage_unit", "V"),
        }
        # internal power is in the load unit times the voltage unit squared: pF V^2 = pJ
        self.units["energy"] = self.units["capacitance"] * self.units["voltage"] ** 2
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.get_groups(kind):
                self.templates[text(template.args[0])] = template
        self.cells = {text(cell.args[0]): cell for cell in self.group.get_groups("cell")}

    def attribute(self, key):
        values = self.group.get_attributes(key)
        return text(values[0]) if values else None

    def table(self, group, kind, where):
        """(indices, values) in the JSON's units and axis order; values is a number, a list or a list of rows."""
        name = text(group.args[0]) if group.args else "scalar"
        quantity = "energy" if kind == "energy" else "time"
        rows = numbers(group.get_attributes("values")[0] if group.get_attributes("values") else [], where)
        if name == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{where}: a scalar table holds {sum(map(len, rows))} values")
            return {}, rows[0][0] * self.units[quantity]
        if name not in self.templates:
            raise LibertyError(f"{where}: no template {name}")
        template = self.templates[name]
        axes, indices = [], {}
        for at in (1, 2):
            variable = template.get(f"variable_{at}")
            if variable is None:
                continue
            variable = text(variable)
            if variable not in AXES:
                raise LibertyError(f"{where}: unknown variable {variable}")
            axis, axis_quantity = AXES[variable]
            source = group if group.get_attributes(f"index_{at}") else template
            index = numbers(source.get_attributes(f"index_{at}")[0], f"{where} index_{at}")
            if len(index) != 1:
                raise LibertyError(f"{where}: index_{at} is not one list")
            axes.append(axis)
            indices[axis] = [value * self.units[axis_quantity] for value in index[0]]
        shape = [len(indices[axis]) for axis in axes]
        scale = self.units[quantity]
        if len(axes) == 1:
            if len(rows) != 1 or len(rows[0]) != shape[0]:
                raise LibertyError(f"{where}: {sum(map(len, rows))} values for a table of {shape[0]}")
            return indices, [value * scale for value in rows[0]]
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise LibertyError(f"{where}: {len(rows)} rows of {sorted({len(row) for row in rows})} values "
                               f"for a table of {shape[0]} x {shape[1]}")
        values = [[value * scale for value in row] for row in rows]
        wanted = ORDER[kind]
        if set(axes) != set(wanted):
            raise LibertyError(f"{where}: axes {axes}, expected {list(wanted)}")
        if axes != list(wanted):
            values = [list(column) for column in zip(*values)]
        return indices, values


def liberty_tables(library):
    """{key: entry} of everything the JSON also states, as the Liberty states it."""
    found = {}

    def put(key, entry, where):
        if key in found:
            raise LibertyError(f"{where}: given twice")
        found[key] = entry

    for name, cell in library.cells.items():
        for leakage in cell.get_groups("leakage_power"):
            when = text(leakage.get("when", ""))
            where = f"{name} leakage when {when}"
            put(("leakage", name, when), scalar(leakage["value"], where) * library.units["leakage"], where)
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0])
            if pin.get("capacitance") is not None:
                where = f"{name} {pin_name} capacitance"
                put(("capacitance", name, pin_name), scalar(pin["capacitance"], where) * library.units["capacitance"], where)
            for timing in pin.get_groups("timing"):
                related, kind = text(timing.get("related_pin", "")), text(timing.get("timing_type", "combinational"))
                family = "constraint" if kind in CONSTRAINTS else "delay"
                for table in timing.groups:
                    where = f"{name} {related} to {pin_name} {kind} {table.group_name}"
                    indices, values = library.table(table, family, where)
                    put((family, name, pin_name, related, kind, table.group_name),
                        {"indices": indices, "values": values, "sense": text(timing.get("timing_sense", ""))}, where)
            for power in pin.get_groups("internal_power"):
                related, when = text(power.get("related_pin", "")), text(power.get("when", ""))
                for table in power.groups:
                    where = f"{name} {pin_name} internal power for {related or 'itself'} {when} {table.group_name}"
                    indices, values = library.table(table, "energy", where)
                    put(("energy", name, pin_name, related, when, table.group_name),
                        {"indices": indices, "values": values}, where)
    return found


# Reading the JSON

def json_tables(folder, corner):
    """{key: entry} of every table that the JSON files of the corner give, and the problems met reading them."""
    found, problems = {}, []
    for cell in CELLS:
        here = Path(folder) / cell / corner
        files = sorted(here.glob("*.json"))
        if not files:
            problems.append(f"no JSON for {cell} at {corner} in {here}")
            continue
        for path in files:
            try:
                tables = json_file(json.loads(path.read_text()), cell)
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                problems.append(f"{path}: {type(error).__name__} {error}")
                continue
            problems += [f"{path}: {' '.join(key)} is given by another file too" for key in sorted(set(tables) & set(found))]
            found |= tables
    return found, problems


def json_file(data, cell):
    """{key: entry} of one JSON file."""
    found = {}
    kind = data.get("kind")
    if kind in ("delay", "constraint"):
        indices = {}
        for at, axis in zip((1, 2), ORDER[kind]):
            indices[axis] = data[f"index_{at}"]
        tables = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if kind == "delay" \
            else ("rise_constraint", "fall_constraint")
        for table in tables:
            if table in data:
                found[(kind, cell, data["pin"], data["related"], data["timing_type"], table)] = {
                    "indices": indices, "values": data[table], "sense": data.get("timing_sense", "")}
    elif kind == "capacitance":
        for pin, value in data["pins"].items():
            found[("capacitance", cell, pin)] = value
    elif kind == "leakage":
        for state in data["states"]:
            found[("leakage", cell, state["when"])] = state["value"]
    elif kind == "energy":
        for entry in data["internal_power"]:
            indices = {axis: entry[key] for axis, key in (("slew", "index_1"), ("load", "index_2"))
                       if entry.get(key) is not None}
            for table in ("rise_power", "fall_power"):
                found[("energy", cell, entry["pin"], entry.get("related") or "", entry.get("when") or "", table)] = {
                    "indices": indices, "values": entry[table]}
    else:
        raise ValueError(f"unknown kind {kind!r}")
    return found


def differences(key, stated, measured):
    """What differs between the Liberty's and the JSON's entry of one key."""
    if not isinstance(measured, dict):
        return [] if close(stated, measured) else [f"{' '.join(key)}: Liberty {stated:.6g}, JSON {measured:.6g}"]
    name = " ".join(part for part in key[1:] if part)
    problems = []
    if key[0] == "delay" and stated["sense"] != measured["sense"]:
        problems.append(f"{name}: timing_sense {stated['sense']!r} in Liberty, {measured['sense']!r} in JSON")
    if set(stated["indices"]) != set(measured["indices"]):
        return problems + [f"{name}: axes {sorted(stated['indices'])} in Liberty, {sorted(measured['indices'])} in JSON"]
    for axis, index in measured["indices"].items():
        if len(index) != len(stated["indices"][axis]) or not all(map(close, stated["indices"][axis], index)):
            problems.append(f"{name}: {axis} index {stated['indices'][axis]} in Liberty, {index} in JSON")
    flat = [(stated["values"], measured["values"])]
    while flat and isinstance(flat[0][0], list):
        if len(flat[0][0]) != len(flat[0][1]):
            return problems + [f"{name}: the tables differ in shape"]
        flat = [pair for outer in flat for pair in zip(*outer)]
    if any(isinstance(liberty, list) or isinstance(measured, list) for liberty, measured in flat):
        return problems + [f"{name}: the tables differ in shape"]
    wrong = [(liberty, measured) for liberty, measured in flat if not close(liberty, measured)]
    if wrong:
        problems.append(f"{name}: {len(wrong)} of {len(flat)} values differ, first Liberty {wrong[0][0]:.6g} "
                        f"against JSON {wrong[0][1]:.6g}")
    return problems


def compare(library_path, folder, corner):
    """Every way in which the library and the JSON of the corner disagree."""
    library = Library(library_path)
    problems = [f"no cell {cell} in {library_path}" for cell in CELLS if cell not in library.cells]
    stated = liberty_tables(library)
    measured, problems_json = json_tables(folder, corner)
    problems += problems_json
    for key in sorted(set(measured) - set(stated)):
        if key[1] in library.cells:
            problems.append(f"{' '.join(key)} is in the JSON and not in the Liberty")
    for key in sorted(set(stated) - set(measured)):
        problems.append(f"{' '.join(key)} is in the Liberty and not in the JSON")
    for key in sorted(set(stated) & set(measured)):
        problems += differences(key, stated[key], measured[key])
    return problems


# Where the files come from

def run_writer(folder, corner, out, cwd=ROOT):
    return subprocess.run(["tclsh", str(ROOT / "char" / "liberty.tcl"), "-char", str(folder), corner, str(out)],
                          cwd=cwd, capture_output=True, text=True)


@functools.cache
def fixture_libraries():
    folder = Path(tempfile.mkdtemp(prefix="shale_liberty_"))
    atexit.register(shutil.rmtree, folder, True)
    for corner in CORNERS:
        # a relative folder, so the header is the one the planted fault was made on
        result = run_writer("tests/cases/char/good", corner, folder / "lib" / f"shale_{corner}.lib")
        assert result.returncode == 0, result.stderr
    return folder / "lib", CASES / "good"


def sources():
    """(folder of the two libraries, folder of the JSON). The real ones must exist: a missing one fails the test."""
    if FIXTURE_MODE:
        return fixture_libraries()
    lib, char = ROOT / "lib", ROOT / "build" / "char"
    missing = [f"{path.relative_to(ROOT)}/ does not exist" for path in (lib, char) if not path.is_dir()]
    missing += [f"lib/shale_{corner}.lib does not exist" for corner in CORNERS
                if lib.is_dir() and not (lib / f"shale_{corner}.lib").is_file()]
    if missing:
        pytest.fail("; ".join(missing) + ". The Liberty comes from char/ (tclsh char/liberty.tcl CORNER "
                    "lib/shale_CORNER.lib); SHALE_LIBERTY_FIXTURES=1 runs these tests on the made-up tables.",
                    pytrace=False)
    return lib, char


def library_path(corner):
    return sources()[0] / f"shale_{corner}.lib"


def hand_counts(cell):
    """{pin: fF} from the hand count in the Clock pin capacitance section of the cell's page."""
    lines = (ROOT / "doc" / f"{cell}.rst").read_text().splitlines()
    start = next(at for at, line in enumerate(lines) if line.strip() == "Clock pin capacitance")
    counts = {}
    for at in range(start + 2, len(lines)):
        if at + 1 < len(lines) and re.fullmatch(r"-{3,}", lines[at + 1].strip()):
            break
        if match := re.fullmatch(r"(CLKB?)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)", lines[at].strip()):
            counts[match[1]] = float(match[2])
    assert set(counts) == {"CLK", "CLKB"}, f"doc/{cell}.rst: no hand count of CLK and CLKB"
    return counts


def lef_area(cell):
    content = (ROOT / "lef" / f"{cell}.lef").read_text()
    width, height = map(float, re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", content).groups())
    assert math.isclose(height, SITE[1], abs_tol=1e-6)
    assert math.isclose(width / SITE[0], round(width / SITE[0]), abs_tol=1e-6)
    return width * height


# The libraries as they stand

@pytest.mark.parametrize("corner", CORNERS)
def test_tables_match_json(corner):
    lib, char = sources()
    problems = compare(lib / f"shale_{corner}.lib", char, corner)
    assert not problems, f"{len(problems)} differences:\n" + "\n".join(problems[:40])


@pytest.mark.parametrize("corner", CORNERS)
def test_header(corner):
    library = Library(library_path(corner))
    settings = CORNERS[corner]
    assert library.name == f"shale_{corner}"
    assert library.attribute("delay_model") == "table_lookup"
    assert [library.attribute(key) for key in ("time_unit", "voltage_unit", "leakage_power_unit")] == ["1ns", "1V", "1nW"]
    assert library.units["capacitance"] == 1.0
    for key, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                       ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)):
        for edge in ("rise", "fall"):
            assert float(library.attribute(f"{key}_{edge}")) == value, f"{key}_{edge}"
    assert float(library.attribute("slew_derate_from_library")) == 1.0
    assert float(library.attribute("nom_voltage")) == settings["vdd"]
    assert float(library.attribute("nom_temperature")) == settings["temp"]
    assert library.attribute("default_operating_conditions") == corner
    conditions = library.group.get_group("operating_conditions", corner)
    assert float(conditions["voltage"]) == settings["vdd"]
    assert float(conditions["temperature"]) == settings["temp"]
    maps = {text(name): float(volts) for name, volts in library.group.get_attributes("voltage_map")}
    assert maps == {"VPWR": settings["vdd"], "VPB": settings["vdd"], "VGND": 0.0, "VNB": 0.0}


@pytest.mark.parametrize("corner", CORNERS)
def test_cells(corner):
    library = Library(library_path(corner))
    assert sorted(library.cells) == sorted(CELLS)
    for name, cell in library.cells.items():
        assert math.isclose(float(cell["area"]), lef_area(name), rel_tol=1e-9), name
        states = [float(group["value"]) for group in cell.get_groups("leakage_power")]
        assert math.isclose(float(cell["cell_leakage_power"]), sum(states) / len(states), rel_tol=1e-6, abs_tol=1e-9)
        pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
        for pin in pins.values():
            if text(pin["direction"]) == "input":
                assert float(pin["capacitance"]) > 0, (name, text(pin.args[0]))
    head = {text(pin.args[0]): pin for pin in library.cells["sh_clkdrv"].get_groups("pin")}
    assert {name: text(pin["function"]) for name, pin in head.items() if text(pin["direction"]) == "output"} \
        == {"CLK": "CK", "CLKB": "!CK"}

    for name in ("sh_dffr", "sh_dffsr"):
        cell = library.cells[name]
        pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
        (ff,) = cell.get_groups("ff")
        controls = {attribute.name: text(attribute.value) for attribute in ff.attributes}
        expected = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
        if name == "sh_dffsr":
            # reset wins: IQ is 0 and IQN is 1 with both asserted
            expected |= {"preset": "!SET_B", "clear_preset_var1": "L", "clear_preset_var2": "H"}
        assert [text(arg) for arg in ff.args] == ["IQ", "IQN"]
        assert controls == expected, name
        assert text(pins["Q"]["function"]) == "IQ"
        for clock in ("CLK", "CLKB"):
            assert text(pins[clock]["direction"]) == "input"
            assert text(pins[clock]["clock"]) == "true"
        assert not pins["CLKB"].get_groups("timing"), "CLKB carries no arc; signoff drives it with CLK"


def clock_problems(library, cell):
    pins = {text(pin.args[0]): pin for pin in library.cells[cell].get_groups("pin")}
    problems = []
    for pin, hand in hand_counts(cell).items():
        stated = float(pins[pin]["capacitance"]) * library.units["capacitance"] * 1000
        if not CLOCK_BAND[0] <= stated / hand <= CLOCK_BAND[1]:
            problems.append(f"{cell} {pin}: {stated:.3f} fF against a hand count of {hand} fF")
    return problems


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ("sh_dffr", "sh_dffsr"))
def test_clock_capacitance_against_hand_count(cell, corner):
    assert not clock_problems(Library(library_path(corner)), cell)


# Faults the reading must catch, on copies

def copy_library(tmp_path, corner):
    copy = tmp_path / "lib" / f"shale_{corner}.lib"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(library_path(corner), copy)
    return copy


def problems_of(copy, corner):
    try:
        return compare(copy, sources()[1], corner)
    except LibertyError as error:
        return [str(error)]


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty at"):
        compare(tmp_path / "shale_tt_025C_1v80.lib", sources()[1], "tt_025C_1v80")


def test_missing_cell_fails(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start = content.index('    cell ("sh_dffr")')
    end = content.index('    cell ("sh_dffsr")')
    copy.write_text(content[:start] + content[end:])
    assert any("no cell sh_dffr" in problem for problem in problems_of(copy, "tt_025C_1v80"))


def clock_to_q(content, cell="sh_dffr", table="cell_rise"):
    """The span of one values attribute: CLK to Q of the cell."""
    start = content.index(f'cell ("{cell}")')
    start = content.index('related_pin : "CLK";\n                timing_sense', start)
    start = content.index(f"{table} (", start)
    start = content.index("values (", start)
    return start, content.index(");", start) + 2


def test_garbled_value_fails(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start, end = clock_to_q(content)
    garbled = re.sub(r"(\d)\.(\d)", r"\1.\2x", content[start:end], count=1)
    copy.write_text(content[:start] + garbled + content[end:])
    assert any("no number" in problem for problem in problems_of(copy, "tt_025C_1v80"))


def test_garbled_shape_fails(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start, end = clock_to_q(content)
    cut = re.sub(r', \\\n\s*"[^"]*"\);$', ");", content[start:end])
    assert cut != content[start:end]
    copy.write_text(content[:start] + cut + content[end:])
    assert any("for a table of 5 x 5" in problem for problem in problems_of(copy, "tt_025C_1v80"))


def test_cut_off_library_fails(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    copy.write_text(content[: len(content) // 2])
    assert any("is not Liberty" in problem for problem in problems_of(copy, "tt_025C_1v80"))


def transpose(values):
    rows = re.findall(r'"([^"]*)"', values)
    table = [row.split(", ") for row in rows]
    flipped = [", ".join(column) for column in zip(*table)]
    return "values (" + ", \\\n                        ".join(f'"{row}"' for row in flipped) + ");"


def test_transposed_table_fails(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start, end = clock_to_q(content)
    copy.write_text(content[:start] + transpose(content[start:end]) + content[end:])
    assert any(problem.startswith("sh_dffr Q CLK rising_edge cell_rise") for problem in problems_of(copy, "tt_025C_1v80"))


def test_exchanged_template_axes_fail(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    swapped = content.replace('variable_1 : "constrained_pin_transition";\n        variable_2 : "related_pin_transition";',
                            'variable_1 : "related_pin_transition";\n        variable_2 : "constrained_pin_transition";')
    assert swapped != content
    copy.write_text(swapped)
    assert any("setup_rising" in problem for problem in problems_of(copy, "tt_025C_1v80"))


def test_swapped_rise_and_fall_fail(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start = content.index('cell ("sh_dffr")')
    start = content.index('related_pin : "CLK";\n                timing_sense', start)
    end = content.index("timing ()", start) if "timing ()" in content[start:] else len(content)
    part = content[start:end].replace("cell_rise (", "@@ (").replace("cell_fall (", "cell_rise (").replace("@@ (", "cell_fall (")
    copy.write_text(content[:start] + part + content[end:])
    problems = problems_of(copy, "tt_025C_1v80")
    assert any("sh_dffr Q CLK rising_edge cell_rise" in problem for problem in problems)
    assert any("sh_dffr Q CLK rising_edge cell_fall" in problem for problem in problems)


@pytest.mark.parametrize("line, replacement", [
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ('capacitive_load_unit (1.0000000000, "pf");', 'capacitive_load_unit (1.0000000000, "ff");'),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'),
])
def test_wrong_unit_fails(tmp_path, line, replacement):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    assert line in content
    copy.write_text(content.replace(line, replacement))
    assert problems_of(copy, "tt_025C_1v80")


def test_missing_table_fails(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start = content.index('cell ("sh_dffsr")')
    start = content.index('timing_type : "removal_rising"', content.index('pin ("SET_B")', start))
    start = content.rindex("            timing () {", 0, start)
    end = content.index("\n            }\n", start) + len("\n            }\n")
    copy.write_text(content[:start] + content[end:])
    assert "constraint sh_dffsr SET_B CLK removal_rising rise_constraint is in the JSON and not in the Liberty" \
        in problems_of(copy, "tt_025C_1v80")


@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_doubled_or_halved_clock_capacitance_fails(tmp_path, factor):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    content = copy.read_text()
    start = content.index('pin ("CLKB")', content.index('cell ("sh_dffr")'))
    value = re.search(r"capacitance : ([0-9.]+);", content[start:])
    at = start + value.start(1)
    copy.write_text(content[:at] + f"{float(value[1]) * factor:.10f}" + content[at + len(value[1]):])
    assert clock_problems(Library(copy), "sh_dffr") and not clock_problems(Library(copy), "sh_dffsr")
    assert any(problem.startswith("capacitance sh_dffr CLKB: Liberty") for problem in problems_of(copy, "tt_025C_1v80"))


def test_missing_json_fails(tmp_path):
    lib, char = sources()
    folder = tmp_path / "char"
    shutil.copytree(char, folder)
    for path in sorted((folder / "sh_dffr" / "tt_025C_1v80").glob("*.json")):
        data = json.loads(path.read_text())
        if data.get("kind") == "delay" and data.get("related") == "CLK":
            path.unlink()
    problems = compare(lib / "shale_tt_025C_1v80.lib", folder, "tt_025C_1v80")
    assert any(problem.startswith("delay sh_dffr Q CLK rising_edge") and "not in the JSON" in problem
               for problem in problems)


def test_planted_energy_doubling_is_caught(tmp_path):
    copy = copy_library(tmp_path, "tt_025C_1v80")
    before = problems_of(copy, "tt_025C_1v80")
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(PATCH)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{PATCH.relative_to(ROOT)} does not apply to {library_path('tt_025C_1v80').relative_to(ROOT)}"
                    f" and must be remade on it:\n{result.stdout}{result.stderr}", pytrace=False)
    problems = [problem for problem in problems_of(copy, "tt_025C_1v80") if problem not in before]
    assert problems
    assert all(problem.startswith(("sh_clkdrv CK ", "sh_clkdrv CLK CK ", "sh_clkdrv CLKB CK ")) and "_power:" in problem
               for problem in problems), problems


# The writer on the made-up tables

def good_copy(tmp_path):
    folder = tmp_path / "char"
    shutil.copytree(CASES / "good", folder)
    return folder


def test_writer_is_repeatable(tmp_path):
    outputs = []
    for run in (1, 2):
        out = tmp_path / f"run{run}.lib"
        result = run_writer(CASES / "good", "ss_100C_1v60", out)
        assert result.returncode == 0, result.stderr
        outputs.append(out.read_bytes())
    assert outputs[0] == outputs[1]
    assert not compare(tmp_path / "run1.lib", CASES / "good", "ss_100C_1v60")


@pytest.mark.parametrize("damage, says", [
    ("missing_file", "no delay table for CLK to Q"),
    ("missing_cell", "no characterisation of sh_dffsr"),
    ("garbled", "garbled JSON"),
    ("short_table", "has 4 rows, expected 5 x 5"),
    ("short_row", "row 3 of cell_rise has 4 values, expected 5"),
    ("missing_table", "no cell_fall for CLK to Q"),
    ("wrong_corner", "vdd is 1.6, and tt_025C_1v80 has 1.8"),
])
def test_writer_refuses_bad_tables(tmp_path, damage, says):
    folder = good_copy(tmp_path)
    here = folder / "sh_dffr" / "tt_025C_1v80"
    broken = CASES / "broken"
    if damage == "missing_file":
        (here / "delay_CLK_Q.json").unlink()
    elif damage == "missing_cell":
        shutil.rmtree(folder / "sh_dffsr" / "tt_025C_1v80")
    elif damage == "garbled":
        shutil.copy(broken / "energy_cut_off.json", here / "energy.json")
    elif damage == "short_table":
        shutil.copy(broken / "delay_CLK_Q_four_rows.json", here / "delay_CLK_Q.json")
    elif damage == "short_row":
        shutil.copy(broken / "delay_CLK_Q_short_row.json", here / "delay_CLK_Q.json")
    elif damage == "missing_table":
        shutil.copy(broken / "delay_CLK_Q_no_cell_fall.json", here / "delay_CLK_Q.json")
    elif damage == "wrong_corner":
        data = json.loads((here / "leakage.json").read_text())
        data["vdd"] = 1.6
        (here / "leakage.json").write_text(json.dumps(data))
    out = tmp_path / "lib" / "shale_tt_025C_1v80.lib"
    result = run_writer(folder, "tt_025C_1v80", out)
    assert result.returncode != 0
    assert says in result.stderr, result.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir()), "a partial library was left"


def test_writer_keeps_an_old_library_on_failure(tmp_path):
    folder = good_copy(tmp_path)
    (folder / "sh_clkdrv" / "tt_025C_1v80" / "capacitance.json").unlink()
    out = tmp_path / "shale_tt_025C_1v80.lib"
    out.write_text("old\n")
    result = run_writer(folder, "tt_025C_1v80", out)
    assert result.returncode != 0 and "no capacitance file" in result.stderr
    assert out.read_text() == "old\n"


# The specify blocks

MARKERS = ("// begin specify (char/specify.tcl)", "// end specify (char/specify.tcl)")


def run_specify(library, *pairs):
    return subprocess.run(["tclsh", str(ROOT / "char" / "specify.tcl"), str(library), *map(str, pairs)],
                          cwd=ROOT, capture_output=True, text=True)


def model_copies(tmp_path):
    copies = []
    for cell in ("sh_dffr", "sh_dffsr"):
        copy = tmp_path / f"{cell}.v"
        shutil.copy(ROOT / "cells" / cell / f"{cell}.v", copy)
        copies += [cell, copy]
    return copies


def outside_markers(content):
    lines = content.splitlines()
    begin, end = (next(at for at, line in enumerate(lines) if line.strip() == marker) for marker in MARKERS)
    return lines[:begin + 1] + lines[end:], lines[begin + 1:end]


def grid_value(library, cell, pin, related, kind, table):
    """The Liberty's value at 0.15 ns on every slew axis and 0.005 pF of load."""
    stated = liberty_tables(library)[
        ("constraint" if kind in CONSTRAINTS else "delay", cell, pin, related, kind, table)]
    indices, values = stated["indices"], stated["values"]
    place = {axis: next(at for at, value in enumerate(index) if close(value, 0.005 if axis == "load" else 0.15))
             for axis, index in indices.items()}
    order = ORDER["constraint" if kind in CONSTRAINTS else "delay"]
    return values[place[order[0]]][place[order[1]]]


def rounded(written, value):
    return abs(written - value) <= 0.0005 + 1e-9


def test_specify_blocks_follow_the_liberty(tmp_path):
    library_file = library_path("tt_025C_1v80")
    pairs = model_copies(tmp_path)
    before = {path: path.read_text() for path in pairs[1::2]}
    result = run_specify(library_file, *pairs)
    assert result.returncode == 0, result.stderr
    library = Library(library_file)
    for cell, path in zip(pairs[::2], pairs[1::2]):
        kept, generated = outside_markers(path.read_text())
        assert kept == outside_markers(before[path])[0], "a line outside the markers changed"
        block = "\n".join(generated)
        assert "Generated by char/specify.tcl from" in block
        rise, fall = map(float, re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(([-0-9.]+), ([-0-9.]+)\);", block).groups())
        assert rounded(rise, grid_value(library, cell, "Q", "CLK", "rising_edge", "cell_rise"))
        assert rounded(fall, grid_value(library, cell, "Q", "CLK", "rising_edge", "cell_fall"))
        clear = float(re.search(r"\(negedge RESET_B => \(Q \+: RESET_B\)\) = ([-0-9.]+);", block)[1])
        assert rounded(clear, grid_value(library, cell, "Q", "RESET_B", "clear", "cell_fall"))
        for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            setup, hold = map(float, re.search(rf"\$setuphold\(posedge CLK, {edge} D, ([-0-9.]+), ([-0-9.]+)\);", block).groups())
            assert rounded(setup, grid_value(library, cell, "D", "CLK", "setup_rising", table))
            assert rounded(hold, grid_value(library, cell, "D", "CLK", "hold_rising", table))
        controls = ("RESET_B", "SET_B") if cell == "sh_dffsr" else ("RESET_B",)
        for pin in controls:
            recovery, removal = map(float, re.search(rf"\$recrem\(posedge {pin}, posedge CLK, ([-0-9.]+), ([-0-9.]+)\);", block).groups())
            assert rounded(recovery, grid_value(library, cell, pin, "CLK", "recovery_rising", "rise_constraint"))
            assert rounded(removal, grid_value(library, cell, pin, "CLK", "removal_rising", "rise_constraint"))
        if cell == "sh_dffsr":
            preset = float(re.search(r"\(negedge SET_B => \(Q -: SET_B\)\) = ([-0-9.]+);", block)[1])
            assert rounded(preset, grid_value(library, cell, "Q", "SET_B", "preset", "cell_rise"))
        if shutil.which("iverilog"):
            compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "model.vvp"), str(path)],
                                      capture_output=True, text=True)
            assert compiled.returncode == 0, compiled.stderr

    # a second run changes nothing
    again = {path: path.read_text() for path in pairs[1::2]}
    assert run_specify(library_file, *pairs).returncode == 0
    assert again == {path: path.read_text() for path in pairs[1::2]}


def test_specify_block_of_the_head(tmp_path):
    copy = tmp_path / "sh_clkdrv.v"
    content = (ROOT / "cells" / "sh_clkdrv" / "sh_clkdrv.v").read_text()
    copy.write_text(content)
    result = run_specify(library_path("tt_025C_1v80"), "sh_clkdrv", copy)
    assert result.returncode == 0, result.stderr
    stated = liberty_tables(Library(library_path("tt_025C_1v80")))
    block = "\n".join(outside_markers(copy.read_text())[1])
    for output in ("CLK", "CLKB"):
        rise, fall = map(float, re.search(rf"\(CK => {output}\) = \(([-0-9.]+), ([-0-9.]+)\);", block).groups())
        for written, table in ((rise, "cell_rise"), (fall, "cell_fall")):
            entry = stated[("delay", "sh_clkdrv", output, "CK", "combinational", table)]
            slew = next(at for at, value in enumerate(entry["indices"]["slew"]) if close(value, 0.15))
            load = next(at for at, value in enumerate(entry["indices"]["load"]) if close(value, 0.02))
            assert rounded(written, entry["values"][slew][load])


def test_specify_refuses_a_model_without_markers(tmp_path):
    pairs = model_copies(tmp_path)
    bare = pairs[3]
    bare.write_text("\n".join(line for line in bare.read_text().splitlines() if line.strip() not in MARKERS) + "\n")
    before = {path: path.read_text() for path in pairs[1::2]}
    result = run_specify(library_path("tt_025C_1v80"), *pairs)
    assert result.returncode != 0 and "expected one" in result.stderr
    assert before == {path: path.read_text() for path in pairs[1::2]}, "a model was written"


def test_committed_specify_blocks_are_current(tmp_path):
    if FIXTURE_MODE:
        pytest.skip("the committed models follow lib/, not the made-up tables")
    pairs = model_copies(tmp_path)
    result = run_specify(library_path("tt_025C_1v80"), *pairs)
    assert result.returncode == 0, result.stderr
    for cell, path in zip(pairs[::2], pairs[1::2]):
        assert path.read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text(), \
            f"cells/{cell}/{cell}.v: run tclsh char/specify.tcl lib/shale_tt_025C_1v80.lib"
