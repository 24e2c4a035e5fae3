#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "tools/datasheet.py"
DECK = "benches/wmf_ref/plot_corner.sp"
CELL = "wmf_ref"
SCHEMATIC = "cells/wmf_ref/wmf_ref.spice"
SYMBOL = "cells/wmf_ref/wmf_ref.sym"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
PNG_LIMIT = 200_000
# The load that a row's bench puts on the outputs, named in the row's conditions
DIODE_LOADS = "pfet_01v8_lvt W/L 2/4 diode on each isnk pin, nfet_01v8_lvt 2/4 diode on each isrc pin"
LOADS = {
    "i_out_low_diode_load": DIODE_LOADS,
    "i_out_high_diode_load": DIODE_LOADS,
    "supply_sensitivity_diode_load": DIODE_LOADS,
    "startup_time": "no capacitance on the outputs",
}
OUTPUTS = ("isrc0", "isrc1", "isnk0", "isnk1")

PINS = {
    "vdd": ("supply", "positive supply"),
    "vss": ("ground", "ground and the bulk of every NMOS device"),
    "trim4": ("input", "trim code, most significant bit (high is vdd)"),
    "trim3": ("input", "trim code"),
    "trim2": ("input", "trim code"),
    "trim1": ("input", "trim code"),
    "trim0": ("input", "trim code, least significant bit"),
    "isrc0": ("output", "current sourced from vdd into the load"),
    "isrc1": ("output", "current sourced from vdd into the load"),
    "isnk0": ("output", "current sunk from the load into vss"),
    "isnk1": ("output", "current sunk from the load into vss"),
}

WHERE_SIZE = re.compile(r"the bounding box of (?P<cell>\S+)")
WHERE_STATISTIC = re.compile(r"(?P<point>[^,]+), (?P<statistic>mean|sigma|sigma/mean|3sigma) of (?P<count>\d+) samples")
WHERE_POINT = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<changes>(?: [A-Za-z_]\w*=[^\s,=]+)*)(?: sample (?P<seed>\d+))?")
PRINTED = r"^\s*{}\s*=\s*(\S+)\s*$"


class DatasheetError(Exception):
    pass


# CONFIGURATION

@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""

    @property
    def plain(self):
        return not self.res and not self.cap


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    at: dict = dataclasses.field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(bars, default=0)

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}"
        return "no limit"


@dataclasses.dataclass
class Config:
    path: Path
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise DatasheetError(f"{show(self.path)} has no corner {name}")

    def row_of(self, figure):
        found = [row for row in self.rows if row.figure == figure]
        if not found:
            raise DatasheetError(f"{show(self.path)} has no row with the figure {figure}")
        return found[0]

    @property
    def typical(self):
        found = [corner for corner in self.corners if corner.process == "tt" and corner.plain]
        if not found:
            raise DatasheetError(f"{show(self.path)} has no typical corner (process tt, nominal resistors)")
        return found[0]


def show(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    return f"{value:.5g}"


def read_toml(path, seen, top=True):
    path = Path(path).resolve()
    if path in seen:
        raise DatasheetError(f"{show(path)} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read the configuration {show(path)}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the configuration {show(path)} is not TOML: {error}")
    merged = {"corner": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in read_toml(ROOT / include, seen, False).items():
            merged[key] += entries
    for key in merged:
        merged[key] += [dict(entry, own=top) for entry in data.get(key, [])]
    return merged


def load_config(path):
    merged = read_toml(path, set())
    corners = []
    for entry in merged["corner"]:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", ""), entry.get("cap", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{show(path)}: a [[corner]] lacks or garbles {error}")
    rows = []
    for entry in merged["spec"]:
        if "name" not in entry or "." not in str(entry.get("figure", "")):
            raise DatasheetError(f"{show(path)}: a [[spec]] row lacks its name or its figure BENCH.NAME: {entry}")
        statistic = entry.get("statistic", "worst")
        if statistic not in ("worst", *STATISTICS):
            raise DatasheetError(f"{show(path)}: row {entry['name']} has the unknown statistic {statistic}")
        at = {name: value if isinstance(value, list) else [value] for name, value in entry.get("at", {}).items()}
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), at, int(entry.get("samples", 0)), statistic, bool(entry.get("stretch")),
                        entry["own"]))
    if not rows:
        raise DatasheetError(f"{show(path)} has no [[spec]] row")
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{show(path)} names a row twice")
    if not corners:
        raise DatasheetError(f"{show(path)} has no [[corner]]")
    return Config(Path(path), corners, rows)


# RUN

@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int
    corner: str = ""
    changes: tuple = ()
    seed: int = 0
    statistic: str = ""
    count: int = 0
    cell: str = ""


def parse_where(value, path):
    found = WHERE_SIZE.fullmatch(value.where)
    if found:
        value.cell = found["cell"]
        return
    point = value.where
    found = WHERE_STATISTIC.fullmatch(value.where)
    if found:
        point, value.statistic, value.count = found["point"], found["statistic"], int(found["count"])
    found = WHERE_POINT.fullmatch(point)
    if not found or (value.statistic and found["seed"]):
        raise DatasheetError(f"{show(path)}, line {value.line}: the place '{value.where}' is not a corner, "
                             "a corner with conditions, a sample, a statistic of samples or a bounding box")
    value.corner = found["corner"]
    value.changes = tuple(tuple(change.split("=", 1)) for change in found["changes"].split())
    value.seed = int(found["seed"] or 0)


def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream, strict=True))
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error.strerror}")
    except csv.Error as error:
        raise DatasheetError(f"{show(path)} is garbled: {error}")
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{show(path)} does not begin with the line {','.join(CSV_HEADER)}")
    values = []
    for line, fields in enumerate(lines[1:], 2):
        if len(fields) != len(CSV_HEADER):
            raise DatasheetError(f"{show(path)}, line {line}: {len(fields)} fields where the header has {len(CSV_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            figure = float(text)
        except ValueError:
            raise DatasheetError(f"{show(path)}, line {line}: the value '{text}' is not a number")
        if not math.isfinite(figure):
            raise DatasheetError(f"{show(path)}, line {line}: the value '{text}' is not finite")
        if not re.fullmatch(r"\w+", row):
            raise DatasheetError(f"{show(path)}, line {line}: the row name '{row}' is not a name")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{show(path)}, line {line}: the netlist '{netlist}' is none of {', '.join(NETLISTS)}")
        value = Value(row, where, figure, unit, netlist, line)
        parse_where(value, path)
        values.append(value)
    if not values:
        raise DatasheetError(f"{show(path)} holds no value")
    return values


def read_report(path):
    path = Path(path)
    try:
        with open(path) as stream:
            report = json.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{show(path)} is not JSON: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("figures"), dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{show(path)} lacks its verdict, figures or checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{show(path)} has no spec check with items")
    return report


# CHARACTERISTICS

@dataclasses.dataclass
class Line:
    row: Row
    conditions: str
    least: str
    typical: str
    greatest: str
    limit: str


def figure_of(report, row, path):
    for key in (f"spec.{row.name}", f"spec.{row.name}.schematic"):
        if key in report["figures"]:
            figure = report["figures"][key]
            if not isinstance(figure, (int, float)) or isinstance(figure, bool) or not math.isfinite(figure):
                raise DatasheetError(f"{show(path)}: the figure {key} is not a finite number")
            return figure
    raise DatasheetError(f"{show(path)} has no figure spec.{row.name} for the row {row.name}")


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.value))


def check_status(row, met, report, path, worst_value):
    spec = report["checks"]["spec"]
    if row.stretch:
        notes = [note for note in spec.get("notes", []) if note.startswith(f"stretch row {row.name}, ")]
        if not notes:
            raise DatasheetError(f"{show(path)} has no note on the stretch row {row.name}")
        said = notes[0].split(", ", 1)[1].split(":", 1)[0]
        if said.startswith("met") != met:
            raise DatasheetError(f"{show(path)} says the stretch row {row.name} is {said}, "
                                 f"and its worst value {number(worst_value)} is {'within' if met else 'outside'} {row.limit_text()}")
        return
    items = [item for item in spec["items"] if item.get("name") == row.name]
    if not items:
        raise DatasheetError(f"{show(path)} has no spec item for the row {row.name}")
    if (items[0].get("status") == "pass") != met:
        raise DatasheetError(f"{show(path)} gives the row {row.name} the status {items[0].get('status')}, "
                             f"and its worst value {number(worst_value)} is {'within' if met else 'outside'} {row.limit_text()}")


def describe_corners(config, names):
    wanted = set(names)
    for name in wanted:
        config.corner(name)
    corners = [corner for corner in config.corners if corner.name in wanted]
    plain = [corner.name for corner in corners if corner.plain]
    others = [corner.name for corner in corners if not corner.plain]
    if len(corners) == 1:
        words = corners[0].name
    elif plain and others:
        words = f"{', '.join(plain)} and {len(others)} resistor corners"
    else:
        words = ", ".join(plain or others)
    temps = sorted({corner.temp for corner in corners})
    return words, ", ".join(f"{number(temp)} C" for temp in temps)


def conditions_of(config, group, changes):
    first = group[0]
    change = dict(changes)
    parts = []
    if first.cell:
        return f"bounding box of the layout of {first.cell}"
    words, temps = describe_corners(config, [value.corner for value in group])
    if first.statistic:
        parts.append(f"{words}, {first.statistic} of {first.count} samples")
    elif any(value.seed for value in group):
        parts.append(f"{len({value.seed for value in group})} samples at {words}, typical is their mean")
    else:
        parts.append(words)
    if "temp" in change:
        parts.append(f"{change.pop('temp')} C")
    else:
        parts.append(temps)
    if "vdd" in change:
        parts.append(f"VDD {change.pop('vdd')} V")
    parts += [f"{name} {value}" for name, value in change.items()]
    if first.row in LOADS:
        parts.append(LOADS[first.row])
    return ", ".join(parts)


def characterise(config, report, values, report_path, values_path):
    names = {row.name for row in config.rows}
    for value in values:
        if value.row not in names:
            raise DatasheetError(f"{show(values_path)}, line {value.line}: the row {value.row} is not in {show(config.path)}")
    for key in report["figures"]:
        if key.startswith("spec.") and key.split(".")[1] not in names:
            raise DatasheetError(f"{show(report_path)} has the figure {key}, whose row is not in {show(config.path)}")
    typical = config.typical.name
    lines = []
    for row in config.rows:
        mine = [value for value in values if value.row == row.name]
        if not mine:
            raise DatasheetError(f"{show(values_path)} has no value of the row {row.name}")
        for value in mine:
            if value.unit != row.unit:
                raise DatasheetError(f"{show(values_path)}, line {value.line}: the unit '{value.unit}' of the row "
                                     f"{row.name} differs from the row's unit '{row.unit}' in {show(config.path)}")
            if value.corner:
                config.corner(value.corner)
        figure = figure_of(report, row, report_path)
        bad = worst(row, mine)
        if not math.isclose(figure, bad.value, rel_tol=1e-12, abs_tol=0):
            raise DatasheetError(f"{show(report_path)} gives spec.{row.name} = {figure!r}, and the worst value of the "
                                 f"row in {show(values_path)} is {bad.value!r} (line {bad.line})")
        met = row.margin(bad.value) >= 0
        check_status(row, met, report, report_path, bad.value)
        limit = row.limit_text()
        if row.stretch:
            limit += ", stretch" + ("" if met else f", missed: {number(bad.value)} {row.unit}".rstrip() + f" at {bad.where}")
        elif not met:
            limit += f", missed: {number(bad.value)} {row.unit}".rstrip() + f" at {bad.where}"
        groups = {}
        for value in mine:
            groups.setdefault(value.changes, []).append(value)
        for changes, group in groups.items():
            kinds = {"size" if value.cell else "statistic" if value.statistic else "point" for value in group}
            if len(kinds) > 1:
                raise DatasheetError(f"{show(values_path)}: the row {row.name} mixes {' and '.join(sorted(kinds))} values")
            numbers = [value.value for value in group]
            least = greatest = typ = ""
            if group[0].cell or (group[0].statistic and len(group) == 1):
                typ = number(numbers[0])
            else:
                least, greatest = number(min(numbers)), number(max(numbers))
                at_typical = [value.value for value in group if value.corner == typical]
                if at_typical and not group[0].statistic:
                    typ = number(statistics.fmean(at_typical))
            lines.append(Line(row, conditions_of(config, group, changes), least, typ, greatest, limit))
    return lines


def netlists_of(values):
    return sorted({NETLISTS[value.netlist] for value in values})


def layout_figures(report, cell, path):
    figures = report["figures"]
    key = f"{cell}.area_um2"
    if key not in figures:
        raise DatasheetError(f"{show(path)} has no figure {key}")
    items = [item for item in report["checks"].get("lef", {}).get("items", []) if item.get("name") == f"{cell}/size"]
    found = re.fullmatch(r"([0-9.]+) by ([0-9.]+) um", items[0].get("text", "")) if items else None
    if not found:
        raise DatasheetError(f"{show(path)} has no LEF size of {cell} ('{cell}/size: W by H um' in the lef check)")
    parts = {name.rsplit(".", 1)[0]: area for name, area in figures.items()
             if name.endswith(".area_um2") and name != key and not name.startswith("spec.")}
    return figures[key], float(found[1]), float(found[2]), parts


# PROVENANCE

@dataclasses.dataclass
class Run:
    folder: Path
    config: Config
    report: dict
    values: list
    date: str
    commit: str
    clean: bool
    inputs: dict

    @property
    def label(self):
        return f"the signoff run in {show(self.folder)} (report.json of {self.date}, verdict {self.report['verdict']})"

    @property
    def failures(self):
        found = []
        for name, check in self.report["checks"].items():
            if not isinstance(check, dict) or check.get("status") in ("pass", "n/a"):
                continue
            items = [f"{item.get('name')} ({item.get('status')})" for item in check.get("items", [])
                     if item.get("status") not in ("pass", "n/a")]
            found.append(f"{name} {check.get('status')}" + (f" on {', '.join(items)}" if items else ""))
        return found

    @property
    def tree(self):
        return f"commit {self.commit}, {'clean tree' if self.clean else 'with uncommitted changes'}"


def git(*argv):
    try:
        done = subprocess.run(["git", *argv], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git: {error.strerror}")
    if done.returncode:
        raise DatasheetError(f"git {' '.join(argv)} failed: {done.stderr.strip()}")
    return done.stdout


def digest(path):
    hashed = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            hashed.update(block)
    return hashed.hexdigest()


def compare_inputs(report):
    status = {}
    for name, wanted in (report.get("inputs") or {}).items():
        path = ROOT / name
        status[name] = "missing" if not path.is_file() else "equal" if digest(path) == wanted else "changed"
    return status


def open_run(folder, config_path):
    folder = Path(folder)
    config = load_config(config_path)
    report_path = folder / "report.json"
    report = read_report(report_path)
    values = read_values(folder / "spec" / "values.csv")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    commit = git("rev-parse", "--short", "HEAD").strip()
    clean = git("status", "--porcelain").strip() == ""
    return Run(folder, config, report, values, stamp.strftime("%Y-%m-%d %H:%M UTC"), commit, clean, compare_inputs(report))


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error.strerror}")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{show(path)} has no .subckt {cell} line")


def symbol_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error.strerror}")
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            found = re.search(r"\{[^}]*\bname=([^\s}]+)", line)
            if not found:
                raise DatasheetError(f"{show(path)}: the pin '{line}' has no name")
            pins.append(found[1])
    if not pins:
        raise DatasheetError(f"{show(path)} has no pin")
    return pins


def check_symbol(symbol, schematic, cell):
    pins, ports = symbol_pins(symbol), subckt_ports(schematic, cell)
    if pins != ports:
        raise DatasheetError(f"the pins of {show(symbol)} ({' '.join(pins)}) are not in the order of the .subckt "
                             f"{cell} line of {show(schematic)} ({' '.join(ports)})")
    return pins


def pin_table(run):
    ports = check_symbol(ROOT / SYMBOL, ROOT / SCHEMATIC, CELL)
    extracted = subckt_ports(run.folder / "netlists" / f"{CELL}.spice", CELL)
    if ports != extracted:
        raise DatasheetError(f"the ports of {SCHEMATIC} ({' '.join(ports)}) differ from those of the run's "
                             f"extracted netlist ({' '.join(extracted)})")
    if set(ports) != set(PINS):
        raise DatasheetError(f"the ports of {SCHEMATIC} ({' '.join(ports)}) are not those that the pin table "
                             f"describes ({' '.join(PINS)})")
    return [(port, *PINS[port]) for port in ports]


# SIMULATION

def printed(path, quantity):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error.strerror}")
    found = re.findall(PRINTED.format(re.escape(quantity)), text, re.M)
    if not found:
        raise DatasheetError(f"{show(path)} prints no '{quantity} = number'")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{show(path)} prints '{quantity} = {found[0]}', which is not a number")


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{show(folder)} holds neither command.log nor run.log")


def picked_code(run, bench, corner):
    code = printed(bench_log(run.folder / "spec" / bench / corner), "trim_code")
    if code != int(code) or not 0 <= code <= 31:
        raise DatasheetError(f"bench {bench} at {corner} picked the code {code!r}, which is no trim code")
    return int(code)


@dataclasses.dataclass
class Job:
    corner: str
    parts: list
    code_supply: int = 0
    code_temperature: int = 0
    startup_vdd: float = 0


def plan(run):
    config = run.config
    binding = [corner.name for corner in config.corners if corner.plain]
    typical = config.typical
    resistors = [corner.name for corner in config.corners
                 if corner.process == typical.process and corner.res in ("high", "low")]
    if len(resistors) != 2:
        raise DatasheetError(f"{show(config.path)} needs one corner each of process {typical.process} with res high "
                             f"and res low, for the code curves; it has {', '.join(resistors) or 'none'}")
    startup = config.row_of("startup.t90_us")
    if "vdd" not in startup.at:
        raise DatasheetError(f"the row {startup.name} names no supply in at")
    low = min(float(vdd) for vdd in startup.at["vdd"])
    supply_bench = config.row_of("dc.i_out_min_na").bench
    temperature_bench = config.row_of("tempco.ppm_per_c").bench
    jobs = {}
    for name in binding:
        jobs[name] = Job(name, ["supply", "temperature", "startup"], picked_code(run, supply_bench, name),
                         picked_code(run, temperature_bench, name), low)
    for name in [typical.name, *resistors]:
        jobs.setdefault(name, Job(name, [])).parts.append("codes")
    return jobs


def header_of(run, corner):
    for bench in sorted((run.folder / "spec").iterdir()):
        header = bench / corner / "header.spice"
        if header.is_file():
            return header
    raise DatasheetError(f"{show(run.folder / 'spec')} holds no header.spice of the corner {corner}")


def run_job(run, job, work):
    folder = work / job.corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(header_of(run, job.corner), folder / "header.spice")
    shutil.copy(run.folder / "netlists" / f"{CELL}.spice", folder / "cells.spice")
    shutil.copy(ROOT / DECK, folder / "deck.sp")
    lines = [f".csparam do_{part}={int(part in job.parts)}" for part in ("supply", "codes", "temperature", "startup")]
    lines += [f".csparam code_supply={job.code_supply}", f".csparam code_temperature={job.code_temperature}",
              f".csparam startup_vdd={job.startup_vdd}"]
    (folder / "plot.spice").write_text("\n".join(lines) + "\n")
    # One thread per launch; the kit's models want the hsa behaviour, as in the run's own .spiceinit.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = folder / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    if done.returncode:
        raise DatasheetError(f"ngspice exited with {done.returncode} at {job.corner}; see {show(log)}")
    for part in job.parts:
        if f"plot_done {part}" not in text:
            raise DatasheetError(f"ngspice did not finish the {part} curves at {job.corner}; see {show(log)}")
    return read_curves(folder, job, text)


def columns(path, count):
    rows = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error.strerror}")
    for line in lines:
        fields = [float(word) for word in line.split()]
        if len(fields) != 2 * count:
            raise DatasheetError(f"{show(path)} has a line of {len(fields)} numbers where {2 * count} were written")
        rows.append(fields[1::2] if count > 1 else fields)
    return rows, [[float(word) for word in line.split()][0] for line in lines]


def echoed(text, name, expected, path):
    points = [[float(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith(f"{name} ")]
    if len(points) != expected or any(len(point) != 5 for point in points):
        raise DatasheetError(f"{show(path)} echoes {len(points)} {name} points where {expected} were run")
    return points


def read_curves(folder, job, text):
    curves = {}
    if "supply" in job.parts:
        data, scale = columns(folder / "supply.txt", 5)
        if len(data) != 61:
            raise DatasheetError(f"{show(folder / 'supply.txt')} has {len(data)} supply points where 61 were run")
        curves["supply"] = {"vdd": scale, "outputs": [row[:4] for row in data], "supply": [-row[4] for row in data]}
    if "codes" in job.parts:
        points = echoed(text, "plot_code", 32, folder / "run.log")
        curves["codes"] = {"code": [int(point[0]) for point in points], "outputs": [point[1:] for point in points]}
    if "temperature" in job.parts:
        points = echoed(text, "plot_temperature", 35, folder / "run.log")
        curves["temperature"] = {"temp": [point[0] for point in points], "outputs": [point[1:] for point in points]}
    if "startup" in job.parts:
        rows = []
        for line in (folder / "startup.txt").read_text().splitlines():
            fields = [float(word) for word in line.split()]
            if len(fields) != 4:
                raise DatasheetError(f"{show(folder / 'startup.txt')} has a line of {len(fields)} numbers where 4 were written")
            rows.append((fields[0], fields[1], fields[3]))
        if not rows or rows[-1][0] < 500e-6:
            raise DatasheetError(f"{show(folder / 'startup.txt')} ends before 500 us")
        curves["startup"] = {"time": [row[0] for row in rows], "vdd": [row[1] for row in rows],
                             "isnk0": [row[2] for row in rows]}
    return curves


def simulate(run, work, jobs):
    work.mkdir(parents=True, exist_ok=True)
    planned = plan(run)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_job, run, job, work) for name, job in planned.items()}
        return planned, {name: future.result() for name, future in futures.items()}


# CURVES AGAINST THE RUN
# The curves are simulated again on the run's netlist and models, so each set is held to the run's own figure
# at the same conditions before it is drawn.

DC_TOLERANCE = 1e-4
RATIO_TOLERANCE = 1e-3
TEMPCO_TOLERANCE = 1e-3
T90_TOLERANCE_US = 0.1


def run_value(run, figure, corner, changes=()):
    row = run.config.row_of(figure)
    found = [value.value for value in run.values
             if value.row == row.name and value.corner == corner and value.changes == tuple(changes) and not value.seed]
    if len(found) != 1:
        raise DatasheetError(f"values.csv has {len(found)} values of the row {row.name} at {corner} {changes or ''}".rstrip())
    return found[0]


def hold(label, simulated, recorded, tolerance, relative=True):
    error = abs(simulated / recorded - 1) if relative else abs(simulated - recorded)
    if error > tolerance:
        raise DatasheetError(f"{label}: the curve gives {simulated:.6g}, the run {recorded:.6g}; "
                             f"the curves do not reproduce the run")
    return error


def t90(time, current, operating, start, end):
    crossing = None
    for index in range(1, len(time)):
        if not start <= time[index] <= end:
            continue
        before, after = current[index - 1] / operating, current[index] / operating
        if before < 0.9 <= after:
            crossing = time[index - 1] + (0.9 - before) / (after - before) * (time[index] - time[index - 1])
        elif after < 0.9:
            crossing = None
    return crossing


def startup_times(curve):
    time, current = curve["time"], curve["isnk0"]
    operating = next(value for moment, value in zip(time, current) if moment >= 199e-6)
    ramp = t90(time, current, operating, 0, 200e-6)
    back = t90(time, current, operating, 301e-6, time[-1])
    return operating, ramp, None if back is None else back - 301e-6


def check_curves(run, planned, curves):
    typical = run.config.typical.name
    held = []
    for name, job in planned.items():
        data = curves[name]
        if "supply" in data:
            everything = [current for row in data["supply"]["outputs"] for current in row]
            held.append(hold(f"lowest output at {name}", min(everything) * 1e9, run_value(run, "dc.i_out_min_na", name), DC_TOLERANCE))
            held.append(hold(f"highest output at {name}", max(everything) * 1e9, run_value(run, "dc.i_out_max_na", name), DC_TOLERANCE))
        if "codes" in data:
            sink = [row[2] for row in data["codes"]["outputs"]]
            held.append(hold(f"isnk0 code 0 over code 16 at {name}", sink[0] / sink[16], run_value(run, "trim.trim_ratio_low", name), RATIO_TOLERANCE))
            held.append(hold(f"isnk0 code 31 over code 16 at {name}", sink[31] / sink[16], run_value(run, "trim.trim_ratio_high", name), RATIO_TOLERANCE))
        if "temperature" in data:
            temps, sink = data["temperature"]["temp"], [row[2] for row in data["temperature"]["outputs"]]
            bench = [current for temp, current in zip(temps, sink) if temp != 27]
            room = sink[temps.index(25)]
            box = (max(bench) - min(bench)) / room / (max(temps) - min(temps)) * 1e6
            held.append(hold(f"box tempco at {name}", box, run_value(run, "tempco.ppm_per_c", name), TEMPCO_TOLERANCE))
        if "startup" in data:
            _, ramp, _ = startup_times(data["startup"])
            recorded = run_value(run, "startup.t90_us", name, (("vdd", number(job.startup_vdd)),))
            if ramp is None:
                raise DatasheetError(f"isnk0 never reaches 90% on the 10 us ramp at {name} in the curves, the run gives {recorded} us")
            hold(f"t90 on the 10 us ramp at {name}", ramp * 1e6, recorded, T90_TOLERANCE_US, relative=False)
    return max(held) if held else 0.0


# MONTE CARLO SAMPLES

def recorded_statistic(row, numbers):
    mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
    return {"mean": mean, "sigma": sigma, "sigma/mean": sigma / abs(mean), "3sigma": mean - 3 * sigma}[row.statistic]


def mismatch_samples(run):
    rows = [row for row in run.config.rows if row.samples and row.statistic != "worst"]
    if not rows:
        raise DatasheetError(f"{show(run.config.path)} has no mismatch row (samples with a statistic)")
    samples = {}
    for row in rows:
        recorded = [value for value in run.values if value.row == row.name]
        if len(recorded) != (2 if row.statistic == "3sigma" else 1) or not recorded[0].statistic:
            raise DatasheetError(f"values.csv has no single {row.statistic} of the row {row.name}")
        corner = recorded[0].corner
        folders = sorted((run.folder / "spec" / row.bench).glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(folders) != row.samples:
            raise DatasheetError(f"{show(run.folder / 'spec' / row.bench)} holds {len(folders)} samples at {corner}, "
                                 f"the row {row.name} has {row.samples}")
        numbers = [printed(bench_log(folder), row.quantity) for folder in folders]
        found = [recorded_statistic(row, numbers)]
        if not math.isclose(found[0], recorded[0].value, rel_tol=1e-9):
            raise DatasheetError(f"the {row.statistic} of the {len(numbers)} logged samples of {row.quantity} is "
                                 f"{found[0]!r}, values.csv gives {recorded[0].value!r}")
        samples[row.name] = (row, corner, numbers)
    return samples


def trimmed_samples(run):
    found = {}
    for row in run.config.rows:
        if row.samples and row.statistic == "worst":
            numbers = [value.value for value in run.values if value.row == row.name]
            if len(numbers) < row.samples:
                raise DatasheetError(f"values.csv has {len(numbers)} values of the row {row.name}, which has {row.samples} samples")
            found[row.name] = (row, numbers)
    return found


# PLOTS

def figure_note(figure, run):
    figure.text(0.01, 0.005, f"{GENERATOR}, from {run.label}\non {run.tree}", fontsize=6, color="0.4", va="bottom")


def save(figure, path, run, colours=0):
    import matplotlib.pyplot as pyplot
    figure_note(figure, run)
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Source": run.label})
    pyplot.close(figure)
    if colours:
        # A layout picture in full colour is several times the size limit; a palette keeps it well under.
        from PIL import Image
        with Image.open(path) as picture:
            reduced = picture.convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
        reduced.save(path, optimize=True, pnginfo=png_info(run))
    size = path.stat().st_size
    if size >= PNG_LIMIT:
        raise DatasheetError(f"{show(path)} is {size} bytes, over the {PNG_LIMIT} allowed")


def png_info(run):
    from PIL import PngImagePlugin
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Source", run.label)
    return info


def limit_lines(axes, row, scale=1.0, vertical=False):
    for bar in (row.minimum, row.maximum):
        if bar is not None:
            (axes.axvline if vertical else axes.axhline)(bar * scale, color="red", linestyle=":", linewidth=1)


def plot_supply(run, planned, curves, path):
    import matplotlib.pyplot as pyplot
    low, high = run.config.row_of("dc.i_out_min_na"), run.config.row_of("dc.i_out_max_na")
    supply_row = run.config.row_of("dc.i_vdd_ua")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 4.2))
    for name, job in planned.items():
        if "supply" not in job.parts:
            continue
        data = curves[name]["supply"]
        line, = left.plot(data["vdd"], [row[2] * 1e9 for row in data["outputs"]], label=f"{name}, code {job.code_supply}")
        left.plot(data["vdd"], [row[0] * 1e9 for row in data["outputs"]], color=line.get_color(), linestyle="--")
        right.plot(data["vdd"], [current * 1e6 for current in data["supply"]], color=line.get_color(), label=name)
    limit_lines(left, low)
    limit_lines(left, high)
    right.plot([1.8], [supply_row.maximum], "rv", label=f"limit at 1.8 V")
    left.set(xlabel="VDD (V)", ylabel="output current (nA)", title="isnk0 (solid) and isrc0 (dashed)")
    right.set(xlabel="VDD (V)", ylabel="supply current (uA)", title="current of vdd")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def plot_codes(run, planned, curves, path):
    import matplotlib.pyplot as pyplot
    supply_bench = run.config.row_of("dc.i_out_min_na").bench
    low, high = run.config.row_of("dc.i_out_min_na"), run.config.row_of("dc.i_out_max_na")
    figure, axes = pyplot.subplots(figsize=(7, 4.2))
    for name, job in planned.items():
        if "codes" not in job.parts:
            continue
        data = curves[name]["codes"]
        sink = [row[2] * 1e9 for row in data["outputs"]]
        line, = axes.plot(data["code"], sink, marker=".", label=name)
        picked = picked_code(run, supply_bench, name)
        axes.plot([picked], [sink[picked]], "o", markersize=9, markerfacecolor="none", color=line.get_color())
    limit_lines(axes, low)
    limit_lines(axes, high)
    axes.set(xlabel="trim code", ylabel="isnk0 (nA)", title="isnk0 at 1.5 V over the trim code (circles: calibrated code)")
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def plot_startup(run, planned, curves, path):
    import matplotlib.pyplot as pyplot
    limit = run.config.row_of("startup.t90_us")
    figure, axes = pyplot.subplots(2, 2, figsize=(9, 5.4), sharey="row", gridspec_kw={"height_ratios": [1, 2]})
    for name, job in planned.items():
        if "startup" not in job.parts:
            continue
        data = curves[name]["startup"]
        operating, ramp, back = startup_times(data)
        for column, start in ((0, 0.0), (1, 301e-6)):
            shown = [(moment - start) * 1e6 for moment in data["time"]]
            ratio = [current / operating for current in data["isnk0"]]
            label = f"{name}: {ramp * 1e6:.1f} us" if column == 0 else \
                f"{name}: {'never' if back is None else f'{back * 1e6:.1f} us'}"
            line, = axes[1][column].plot(shown, ratio, label=label)
            if name == run.config.typical.name:
                axes[0][column].plot(shown, data["vdd"], color="black")
    for column, title in ((0, "10 us ramp from 0 V"), (1, "return after 100 us at 0.2 V")):
        axes[0][column].set(title=title, xlim=(0, 150))
        axes[1][column].set(xlim=(0, 150), xlabel="time from the start of the ramp (us)", yscale="log", ylim=(1e-3, 30))
        axes[1][column].axhline(0.9, color="0.5", linestyle=":")
        limit_lines(axes[1][column], limit, vertical=True)
        axes[1][column].legend(fontsize=7, title="t90", title_fontsize=7)
    axes[0][0].set_ylabel("VDD (V)")
    axes[1][0].set_ylabel("isnk0 / operating current")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def plot_mismatch(run, mismatch, trimmed, path):
    import matplotlib.pyplot as pyplot
    panels = list(mismatch.values()) + list(trimmed.values())
    columns_count = 3 if len(panels) > 4 else 2
    rows_count = math.ceil(len(panels) / columns_count)
    figure, axes = pyplot.subplots(rows_count, columns_count, figsize=(4.2 * columns_count, 3.2 * rows_count), squeeze=False)
    for axis in axes.flat[len(panels):]:
        axis.set_visible(False)
    for axis, panel in zip(axes.flat, panels):
        if len(panel) == 3:
            row, corner, numbers = panel
            mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
            axis.hist(numbers, bins=12, color="tab:blue", alpha=0.8)
            axis.axvline(mean, color="black")
            for sign in (-1, 1):
                axis.axvline(mean + sign * sigma, color="black", linestyle="--")
                if row.statistic == "sigma/mean" and row.maximum is not None:
                    axis.axvline(mean * (1 + sign * row.maximum), color="red", linestyle=":")
            axis.set_title(f"{row.quantity}, {len(numbers)} samples at {corner}\n"
                           f"{row.statistic} {number(recorded_statistic(row, numbers))}, limit {row.limit_text()}", fontsize=9)
            axis.set(xlabel=f"{row.quantity} (nA)", ylabel="samples")
        else:
            row, numbers = panel
            axis.hist(numbers, bins=12, color="tab:green", alpha=0.8)
            limit_lines(axis, row, vertical=True)
            axis.set(title=f"{row.bench}.{row.quantity}, {len(numbers)} values", xlabel=f"{row.quantity} ({row.unit})",
                     ylabel="samples")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def plot_temperature(run, planned, curves, path):
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(7, 4.2))
    for name, job in planned.items():
        if "temperature" not in job.parts:
            continue
        data = curves[name]["temperature"]
        tempco = run_value(run, "tempco.ppm_per_c", name)
        axes.plot(data["temp"], [row[2] * 1e9 for row in data["outputs"]], marker=".",
                  label=f"{name}, code {job.code_temperature}: {tempco:.0f} ppm/C")
    axes.set(xlabel="temperature (C)", ylabel="isnk0 (nA)", title="isnk0 at 1.5 V, code trimmed at 27 C")
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def plot_layout(run, work, path):
    import klayout.db as db
    import klayout.lay as lay
    import matplotlib.image as image
    import matplotlib.pyplot as pyplot
    name = f"build/{CELL}/{CELL}.gds"
    gds = ROOT / name
    state = run.inputs.get(name)
    if state != "equal":
        raise DatasheetError(f"{name} is {state or 'not an input of the run'}: the picture must be of the GDS the run read")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        raise DatasheetError(f"the kit's KLayout layer properties {properties} are missing")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_box(box)
    width = 640
    height = round(width * box.height() / box.width())
    raw = work / "layout_raw.png"
    view.save_image(str(raw), width, height)
    picture = image.imread(str(raw))
    figure, axes = pyplot.subplots(figsize=(6.4, 6.4 * box.height() / box.width() + 0.9))
    axes.imshow(picture, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    for instance in top.each_inst():
        child = instance.dbbox()
        axes.text(child.center().x, child.center().y, instance.cell.name, ha="center", va="center", fontsize=9,
                  bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none"})
    axes.set(xlabel="x (um)", ylabel="y (um)", title=f"{top.name}, {box.width():.2f} by {box.height():.2f} um drawn")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run, colours=64)
    return top.name, box.width(), box.height()


# DOCUMENT

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        first = True
        for cell in row:
            text = str(cell).replace("*", r"\*") if cell != "" else ""
            lines.append(f"   {'* -' if first else '  -'} {text}".rstrip())
            first = False
    return lines


def render(run, lines, pins, layout, plots, held, drawn, netlists):
    area, width, height, parts = layout
    inputs = run.inputs
    changed = [name for name, state in inputs.items() if state != "equal"]
    typical = run.config.typical.name
    out = [f".. Generated by {GENERATOR} from {run.label}, with {show(run.config.path)}, on {run.tree}. Not edited by hand.",
           "",
           "wmf_ref datasheet",
           "=================",
           "",
           "wmf_ref is a self-biased Widlar current reference with a multiplicity factor, for the SKY130 process. "
           "Its core is a diode-connected lvt NMOS device, M1, and m units of it, M2. M2's source is degenerated by "
           "a res_xhigh_po resistor and its drain is cascoded, and a PMOS mirror closes the loop. A start-up latch "
           "pulls the core out of its zero-current state and is released once the core runs. The resistor carries "
           "five binary trim segments, shorted by switches under the code on trim4 to trim0, so that a higher code "
           "gives more current. Two outputs source current from vdd and two sink current to vss, each through "
           "cascoded long-channel devices.",
           "",
           f"Every figure in the tables comes from {run.label}. Its report.json and spec/values.csv were read with "
           f"the configuration {show(run.config.path)}, and the datasheet was generated on {run.tree}. "
           + (f"All {len(inputs)} files that the run read equal those of this tree." if not changed else
              f"Of the {len(inputs)} files that the run read, {len(inputs) - len(changed)} equal those of this tree, "
              f"and these differ or are missing: {', '.join(changed)}.")
           + (f" The verdict {run.report['verdict']} comes from: {'; '.join(run.failures)}." if run.failures else ""),
           "",
           "Pins",
           "----",
           "",
           f"The pins are listed in the order of the ``.subckt {CELL}`` line of ``{SCHEMATIC}``, which the xschem "
           f"symbol ``cells/{CELL}/{CELL}.sym`` follows.",
           ""]
    out += table(["pin", "kind", "function"], pins, [12, 12, 60])
    out += ["",
            "In the sign-off benches the isrc pins are held at 0.5 V and the isnk pins at vdd - 0.5 V, each by a "
            "source of its own, and the supply current is the current of the vdd source alone. The output current "
            "and supply sensitivity rows hold with the pins at those voltages, or into the lvt diode loads named in "
            "the conditions of the diode-load rows. A load that takes an isnk pin nearer vss, such as a "
            "standard-threshold pfet_01v8 diode at 1.2 V, leaves the sink cascodes NS0C and NS1C out of "
            "saturation, and those rows are not held into it. The start-up figures are for the sign-off loads, "
            "which put no capacitance on the outputs. Capacitance on the outputs (a bias line, a large mirror gate) "
            "lengthens the start.",
            "",
            "Electrical characteristics",
            "--------------------------",
            "",
            f"Every row of {show(run.config.path)} is listed in the order of the configuration, with the values of "
            f"{run.label} on the {' and '.join(netlists)} netlist. The rows of its included limits file are the "
            "specification's, and those marked as own rows are the project's. Min and max are the least and greatest "
            f"value over the conditions given, and typ is the value at {typical}. A limit is the row's bound in the "
            "configuration. Stretch rows are measured and gate nothing.",
            ""]
    body = []
    for line in lines:
        parameter = line.row.about or line.row.name
        marks = [line.row.name] + ["own row"] * line.row.own + ["stretch"] * line.row.stretch
        parameter = f"{parameter} ({', '.join(marks)})"
        body.append([parameter, line.conditions, line.least, line.typical, line.greatest, line.row.unit, line.limit])
    out += table(["parameter", "conditions", "min", "typ", "max", "unit", "specification limit"], body,
                 [34, 20, 8, 8, 8, 6, 16])
    out += ["",
            "Layout",
            "------",
            "",
            f"The area is signoff's bounding box of the drawn layout, and the width and height are those of the "
            f"abstract that the LEF check of the same run read.",
            ""]
    layout_rows = [["area of the bounding box", number(area), "um2"],
                   ["width of the LEF abstract", number(width), "um"],
                   ["height of the LEF abstract", number(height), "um"]]
    layout_rows += [[f"area of {name}", number(value), "um2"] for name, value in sorted(parts.items())]
    out += table(["figure", "value", "unit"], layout_rows, [40, 12, 8])
    out += ["", "Curves", "------", "",
            f"The curves were simulated by {GENERATOR} with ngspice, one launch per corner, running "
            f"``{DECK}`` on the extracted netlist ``{show(run.folder / 'netlists' / (CELL + '.spice'))}`` and the "
            f"model header of each corner of {run.label}. Before drawing, each set of curves was held to the run's "
            f"own figure at the same conditions (output currents within {DC_TOLERANCE:.0e} of themselves, trim ratios "
            f"within {RATIO_TOLERANCE:.0e}, box tempco within {TEMPCO_TOLERANCE:.0e}, t90 on the 10 us ramp within "
            f"{T90_TOLERANCE_US} us), and the largest relative difference was {held:.1e}. "
            "Red dotted lines are the limits of the configuration's rows.",
            ""]
    captions = {
        "supply": "Output currents against VDD at the five process corners, each at the code that the run's "
                  "calibration picked there. The left panel holds isnk0 and isrc0 and the current rows' limits, "
                  "the right one the supply current with its limit at 1.8 V.",
        "codes": "isnk0 at 1.5 V over the 32 trim codes, at nominal resistors and with resistors high and low. "
                 "Circles mark the code that the run's calibration picked at each corner.",
        "startup": "isnk0 over its operating current at code 0, VDD {vdd} V, on the 10 us ramp from 0 V and on the "
                   "return from a dip to 0.2 V for 100 us, at the five process corners. The legends give t90, and "
                   "the dotted red line is the start-up time limit. The VDD trace is that of {typical}.",
        "mismatch": "Monte Carlo samples of the run as its logs printed them, with the mean (solid), one sigma "
                    "either side (dashed), and the mean plus and minus the limit on sigma over mean (red dotted). "
                    "Samples of trimmed parts, where the configuration has them, are drawn from values.csv with "
                    "their row's limits.",
        "temperature": "isnk0 at 1.5 V from -40 to 125 C at each process corner, at the code that the run's tempco "
                       "bench picked at 27 C. The legend gives the run's box tempco of each corner.",
        "layout": "The layout of {cell} from the GDS that the run read (its sha256 is in report.json), drawn by "
                  "KLayout with the kit's layer properties. The labels name the placed cells. The drawn box is "
                  "{width:.2f} by {height:.2f} um.",
    }
    vdd = next((job.startup_vdd for job in plots["jobs"].values() if job.startup_vdd), "")
    for key, file in plots["files"].items():
        caption = captions[key].format(vdd=number(vdd) if vdd else "", typical=typical, cell=drawn[0],
                                       width=drawn[1], height=drawn[2])
        out += [f".. figure:: datasheet/{file}", "", f"   {caption} Drawn by {GENERATOR} from {run.label}.", ""]
    out += ["Not covered", "-----------", "",
            "- Noise, power-supply rejection over frequency and the output impedance are not simulated, as no "
            "bench of the sign-off measures them.",
            "- Output compliance is given only at the load voltages of the benches and the diode loads, not as a curve.",
            "- The curves are at 27 C except the temperature curve, and at nominal resistors except the code curve. "
            "The start-up curves are at the lowest supply of the start-up rows only, and show one dip of the several "
            "that the start-up benches run.",
            "- Mismatch is shown at the typical corner only, as the run simulates it there.",
            "- The curves are simulated again by the generator on the run's netlist and models, not read from the "
            "run's own waveforms, and are held to the run's figures as said above.",
            ""]
    return "\n".join(out)


def generate(run_folder, config_path, doc_path, plot_folder, work, jobs):
    run = open_run(run_folder, config_path)
    lines = characterise(run.config, run.report, run.values, run.folder / "report.json",
                         run.folder / "spec" / "values.csv")
    pins = pin_table(run)
    layout = layout_figures(run.report, CELL, run.folder / "report.json")
    mismatch = mismatch_samples(run)
    trimmed = trimmed_samples(run)
    planned, curves = simulate(run, work, jobs)
    held = check_curves(run, planned, curves)

    import matplotlib
    matplotlib.use("Agg")
    staging = work / "plots"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    files = {"supply": "supply.png", "codes": "codes.png", "startup": "startup.png", "mismatch": "mismatch.png",
             "temperature": "temperature.png", "layout": "layout.png"}
    plot_supply(run, planned, curves, staging / files["supply"])
    plot_codes(run, planned, curves, staging / files["codes"])
    plot_startup(run, planned, curves, staging / files["startup"])
    plot_mismatch(run, mismatch, trimmed, staging / files["mismatch"])
    plot_temperature(run, planned, curves, staging / files["temperature"])
    drawn = plot_layout(run, work, staging / files["layout"])

    text = render(run, lines, pins, layout, {"files": files, "jobs": planned}, held, drawn, netlists_of(run.values))
    plot_folder.mkdir(parents=True, exist_ok=True)
    for file in files.values():
        shutil.copy(staging / file, plot_folder / file)
    doc_path.parent.mkdir(parents=True, exist_ok=True)
    doc_path.write_text(text)
    return run, files


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Writes the {CELL} datasheet and its plots from a signoff run.")
    parser.add_argument("--run", default="build/signoff/wmf_ref", help="the signoff run's folder (default %(default)s)")
    parser.add_argument("--config", default="signoff/wmf_ref.toml", help="the configuration that the run used (default %(default)s)")
    parser.add_argument("--doc", default="doc/wmf_ref_datasheet.rst")
    parser.add_argument("--plots", default="doc/datasheet")
    parser.add_argument("--work", default="build/datasheet", help="folder of the ngspice runs (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice launches at once, one thread each (default 1)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    try:
        run, files = generate(ROOT / args.run, ROOT / args.config, ROOT / args.doc, ROOT / args.plots,
                              ROOT / args.work, args.jobs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.doc} and {len(files)} plots in {args.plots} from {run.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
