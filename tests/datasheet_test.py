import copy
import json
import os
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "tests" / "datasheet"
CONFIG = CASES / "datasheet_config.toml"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

REPORT = json.loads((CASES / "datasheet_report.json").read_text())
VALUES = (CASES / "datasheet_values.csv").read_text()
SAMPLES = [float(line) for line in (CASES / "datasheet_samples.txt").read_text().split()]
CORNERS = ["tt", "ss", "ff", "tt_res_high", "tt_res_low"]


def make_run(name, report=None, values=None, samples=None):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(report if isinstance(report, str) else json.dumps(report or REPORT))
    (folder / "spec" / "values.csv").write_text(VALUES if values is None else values)
    (folder / "netlists").mkdir()
    ports = " ".join(datasheet.subckt_ports(ROOT / datasheet.SCHEMATIC, "wmf_ref"))
    (folder / "netlists" / "wmf_ref.spice").write_text(f"* stand-in\n.subckt wmf_ref {ports}\n.ends wmf_ref\n")
    for seed, value in enumerate(SAMPLES if samples is None else samples, 1):
        sample = folder / "spec" / "mc" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"trim_code = 1.600000e+01\ni_snk0_na = {value!r}\n")
    for corner in CORNERS:
        for bench in ("dc", "tempco"):
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True)
            (place / "command.log").write_text("trim_needed = 1.59e+01\ntrim_code = 1.600000e+01\n")
            (place / "header.spice").write_text(f"* {corner}\n")
    return folder


def table_of(folder):
    run = datasheet.open_run(folder, CONFIG)
    return run, datasheet.characterise(run.config, run.report, run.values, folder / "report.json",
                                       folder / "spec" / "values.csv")


def replace_line(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


class Table(unittest.TestCase):
    def test_every_row_of_the_configuration_is_listed(self):
        run, lines = table_of(make_run("clean"))
        names = [line.row.name for line in lines]
        self.assertEqual(list(dict.fromkeys(names)), [row.name for row in run.config.rows])
        self.assertEqual(names.count("startup_time"), 2)

    def test_min_of_i_out_low_is_the_report_figure(self):
        _, lines = table_of(make_run("clean"))
        line = next(line for line in lines if line.row.name == "i_out_low")
        self.assertEqual(float(line.least), REPORT["figures"]["spec.i_out_low"])
        self.assertEqual(line.least, "98.9")
        self.assertEqual(line.typical, "99.5")
        self.assertEqual(line.greatest, "100.1")
        self.assertEqual(line.limit, "at least 96")

    def test_supply_rows_split_by_vdd_with_typical_at_tt(self):
        _, lines = table_of(make_run("clean"))
        found = {next(part for part in line.conditions.split(", ") if part.startswith("VDD ")): line
                 for line in lines if line.row.name == "startup_time"}
        self.assertEqual(sorted(found), ["VDD 1.2 V", "VDD 1.8 V"])
        self.assertEqual((found["VDD 1.2 V"].least, found["VDD 1.2 V"].typical, found["VDD 1.2 V"].greatest),
                         ("10.5", "11.1", "12.1"))
        self.assertEqual(found["VDD 1.8 V"].typical, "8")
        self.assertIn("tt, ss, ff and 2 resistor corners", found["VDD 1.2 V"].conditions)

    def test_loads_are_named_in_the_conditions_of_their_rows_only(self):
        _, lines = table_of(make_run("clean"))
        for line in lines:
            if line.row.name == "startup_time":
                self.assertTrue(line.conditions.endswith(", no capacitance on the outputs"), line.conditions)
            else:
                self.assertNotIn("capacitance", line.conditions)
                self.assertNotIn("diode", line.conditions)

    def test_every_load_names_a_row_of_the_sign_off_configuration(self):
        config = datasheet.load_config(ROOT / "signoff" / "wmf_ref.toml")
        self.assertLessEqual(set(datasheet.LOADS), {row.name for row in config.rows})

    def test_statistic_size_and_sample_rows(self):
        _, lines = table_of(make_run("clean"))
        by_name = {line.row.name: line for line in lines}
        self.assertEqual(by_name["mismatch_snk0"].typical, datasheet.number(REPORT["figures"]["spec.mismatch_snk0"]))
        self.assertEqual(by_name["mismatch_snk0"].least, "")
        self.assertIn("sigma/mean of 5 samples", by_name["mismatch_snk0"].conditions)
        self.assertEqual(by_name["area"].typical, "15885")
        self.assertEqual(by_name["trimmed_low"].conditions.split(",")[0], "3 samples at tt")
        self.assertEqual(by_name["trimmed_low"].typical, datasheet.number((99.3 + 98.7 + 100.2) / 3))

    def test_stretch_row_is_marked_with_its_unmet_figure(self):
        _, lines = table_of(make_run("clean"))
        line = next(line for line in lines if line.row.name == "tempco")
        self.assertEqual(line.limit, "at most 100, stretch, missed: 2455.3 ppm/C at tt_res_low")

    def test_least_and_greatest_in_both_orders(self):
        header, *body = VALUES.splitlines()
        _, forward = table_of(make_run("forward"))
        _, backward = table_of(make_run("backward", values="\n".join([header, *reversed(body)]) + "\n"))
        key = lambda lines: sorted((line.row.name, line.conditions, line.least, line.typical, line.greatest, line.limit)
                                   for line in lines)
        self.assertEqual(key(forward), key(backward))

    def test_worst_of_a_max_row_in_both_orders(self):
        # i_out_high: 101.3 at tt_res_high is the worst; swapped with tt's 100.4 it must still be picked
        values = replace_line(VALUES, "i_out_high,tt,100.4,", "i_out_high,tt,101.3,")
        values = replace_line(values, "i_out_high,tt_res_high,101.3,", "i_out_high,tt_res_high,100.4,")
        report = copy.deepcopy(REPORT)
        _, lines = table_of(make_run("swapped", report, values))
        line = next(line for line in lines if line.row.name == "i_out_high")
        self.assertEqual((line.least, line.typical, line.greatest), ("100", "101.3", "101.3"))


class Broken(unittest.TestCase):
    def assertFails(self, folder, *words, config=CONFIG):
        with self.assertRaises(DatasheetError) as caught:
            run = datasheet.open_run(folder, config)
            datasheet.characterise(run.config, run.report, run.values, folder / "report.json",
                                   folder / "spec" / "values.csv")
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_report_missing_a_figure_fails(self):
        report = copy.deepcopy(REPORT)
        del report["figures"]["spec.i_out_high"]
        self.assertFails(make_run("no_figure", report), "has no figure spec.i_out_high", "row i_out_high")

    def test_report_missing_a_stretch_figure_fails(self):
        report = copy.deepcopy(REPORT)
        del report["figures"]["spec.tempco"]
        self.assertFails(make_run("no_stretch_figure", report), "spec.tempco")

    def test_garbled_csv_line_fails(self):
        cases = {
            "cut": ("i_out_low,ss,99.2,nA,layout", "i_out_low,ss,99.2", "line 3: 3 fields"),
            "word": ("i_out_low,ss,99.2,nA,layout", "i_out_low,ss,99.2nA,nA,layout", "line 3: the value '99.2nA'"),
            "nan": ("i_out_low,ss,99.2,nA,layout", "i_out_low,ss,nan,nA,layout", "line 3: the value 'nan' is not finite"),
            "place": ("i_out_low,ss,99.2,nA,layout", "i_out_low,ss vdd,99.2,nA,layout", "line 3: the place 'ss vdd'"),
            "netlist": ("i_out_low,ss,99.2,nA,layout", "i_out_low,ss,99.2,nA,lay", "line 3: the netlist 'lay'"),
            "blank": ("i_out_low,ss,99.2,nA,layout\n", "\ni_out_low,ss,99.2,nA,layout\n", "line 3: 0 fields"),
            "quote": ("i_out_low,ss,99.2,nA,layout", 'i_out_low,"ss,99.2,nA,layout', "garbled"),
        }
        for name, (old, new, words) in cases.items():
            with self.subTest(name):
                self.assertFails(make_run(f"garbled_{name}", values=replace_line(VALUES, old, new)), words)

    def test_unit_differing_from_the_row_fails(self):
        cases = {
            "prefix": ("supply_current,ff,0.606,uA,", "supply_current,ff,0.606,nA,", "unit 'nA' of the row supply_current"),
            "dropped": ("i_out_low,tt,99.5,nA,", "i_out_low,tt,99.5,,", "unit '' of the row i_out_low"),
            "added": ("supply_sensitivity,tt,0.0065,,", "supply_sensitivity,tt,0.0065,V,", "unit 'V' of the row supply_sensitivity"),
        }
        for name, (old, new, words) in cases.items():
            with self.subTest(name):
                self.assertFails(make_run(f"unit_{name}", values=replace_line(VALUES, old, new)), words)

    def test_csv_header_and_empty_file_fail(self):
        self.assertFails(make_run("header", values=VALUES.replace("row,where,value,unit,netlist", "row,where,value,unit")),
                         "does not begin with the line")
        self.assertFails(make_run("only_header", values="row,where,value,unit,netlist\n"), "holds no value")
        self.assertFails(make_run("empty", values=""), "does not begin with the line")

    def test_row_missing_from_csv_fails(self):
        values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("supply_current,")) + "\n"
        self.assertFails(make_run("no_row", values=values), "has no value of the row supply_current")

    def test_row_not_in_the_configuration_fails(self):
        self.assertFails(make_run("extra_row", values=VALUES + "i_out_middle,tt,100,nA,layout\n"),
                         "line 52: the row i_out_middle is not in")

    def test_unknown_corner_fails(self):
        self.assertFails(make_run("corner", values=replace_line(VALUES, "i_out_low,ss,", "i_out_low,sss,")),
                         "has no corner sss")

    def test_report_figure_just_past_the_worst_value_fails(self):
        report = copy.deepcopy(REPORT)
        report["figures"]["spec.i_out_low"] = 98.9 * (1 + 1e-11)
        self.assertFails(make_run("figure_past", report), "gives spec.i_out_low", "line 6")

    def test_report_figure_just_inside_the_worst_value_passes(self):
        report = copy.deepcopy(REPORT)
        report["figures"]["spec.i_out_low"] = 98.9 * (1 + 1e-13)
        _, lines = table_of(make_run("figure_inside", report))
        self.assertEqual(next(line.least for line in lines if line.row.name == "i_out_low"), "98.9")

    def test_status_that_disagrees_with_the_values_fails(self):
        report = copy.deepcopy(REPORT)
        next(item for item in report["checks"]["spec"]["items"] if item["name"] == "i_out_high")["status"] = "fail"
        self.assertFails(make_run("status_fail", report), "row i_out_high the status fail")
        values = replace_line(VALUES, "i_out_high,tt_res_high,101.3,", "i_out_high,tt_res_high,104.01,")
        report = copy.deepcopy(REPORT)
        report["figures"]["spec.i_out_high"] = 104.01
        self.assertFails(make_run("status_pass", report, values), "row i_out_high the status pass", "outside at most 104")

    def test_missed_binding_row_is_listed_as_missed(self):
        values = replace_line(VALUES, "i_out_high,tt_res_high,101.3,", "i_out_high,tt_res_high,104.01,")
        report = copy.deepcopy(REPORT)
        report["figures"]["spec.i_out_high"] = 104.01
        next(item for item in report["checks"]["spec"]["items"] if item["name"] == "i_out_high")["status"] = "fail"
        report["verdict"] = "FAIL"
        _, lines = table_of(make_run("missed", report, values))
        self.assertEqual(next(line.limit for line in lines if line.row.name == "i_out_high"),
                         "at most 104, missed: 104.01 nA at tt_res_high")

    def test_report_that_is_not_json_or_is_missing_fails(self):
        self.assertFails(make_run("not_json", report='{"verdict": "PASS", '), "is not JSON")
        folder = make_run("no_report")
        (folder / "report.json").unlink()
        self.assertFails(folder, "cannot read", "report.json")
        report = copy.deepcopy(REPORT)
        del report["checks"]["spec"]
        self.assertFails(make_run("no_spec", report), "has no spec check")

    def test_command_line_fails_on_a_missing_figure(self):
        report = copy.deepcopy(REPORT)
        del report["figures"]["spec.trim_range_high"]
        folder = make_run("command_line", report)
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--run", str(folder),
                               "--config", str(CONFIG), "--doc", str(folder / "out.rst"), "--plots", str(folder / "plots"),
                               "--work", str(folder / "work")], capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("has no figure spec.trim_range_high", done.stderr)
        self.assertFalse((folder / "out.rst").exists())


class RunFolder(unittest.TestCase):
    def test_layout_figures(self):
        area, width, height, parts = datasheet.layout_figures(REPORT, "wmf_ref", Path("report.json"))
        self.assertEqual((area, width, height), (15885.0497, 114.93, 137.79))
        self.assertEqual(parts, {"wmf_core": 11249.7})
        report = copy.deepcopy(REPORT)
        report["checks"]["lef"]["items"][1]["text"] = "114.93 um wide"
        with self.assertRaises(DatasheetError):
            datasheet.layout_figures(report, "wmf_ref", Path("report.json"))
        del report["figures"]["wmf_ref.area_um2"]
        with self.assertRaises(DatasheetError):
            datasheet.layout_figures(report, "wmf_ref", Path("report.json"))

    def test_mismatch_samples_are_the_run_s(self):
        run = datasheet.open_run(make_run("samples"), CONFIG)
        found = datasheet.mismatch_samples(run)
        self.assertEqual(found["mismatch_snk0"][2], SAMPLES)

    def test_mismatch_sample_changed_or_missing_fails(self):
        changed = list(SAMPLES)
        changed[2] += 0.01
        with self.assertRaises(DatasheetError) as caught:
            datasheet.mismatch_samples(datasheet.open_run(make_run("sample_changed", samples=changed), CONFIG))
        self.assertIn("values.csv gives", str(caught.exception))
        with self.assertRaises(DatasheetError) as caught:
            datasheet.mismatch_samples(datasheet.open_run(make_run("sample_missing", samples=SAMPLES[:-1]), CONFIG))
        self.assertIn("holds 4 samples at tt, the row mismatch_snk0 has 5", str(caught.exception))

    def test_picked_code_bounds(self):
        run = datasheet.open_run(make_run("codes"), CONFIG)
        self.assertEqual(datasheet.picked_code(run, "dc", "tt"), 16)
        log = run.folder / "spec" / "dc" / "ss" / "command.log"
        for text, words in (("trim_code = 3.1e+01\n", None), ("trim_code = 3.2e+01\n", "no trim code"),
                            ("trim_code = -1\n", "no trim code"), ("trim_code = 1.65e+01\n", "no trim code"),
                            ("trim_needed = 16\n", "prints no 'trim_code"), ("trim_code = x\n", "not a number")):
            log.write_text(text)
            with self.subTest(text):
                if words is None:
                    self.assertEqual(datasheet.picked_code(run, "dc", "ss"), 31)
                else:
                    with self.assertRaises(DatasheetError) as caught:
                        datasheet.picked_code(run, "dc", "ss")
                    self.assertIn(words, str(caught.exception))

    def test_plan_runs_every_part_once_per_corner(self):
        run = datasheet.open_run(make_run("plan"), CONFIG)
        jobs = datasheet.plan(run)
        self.assertEqual({name: job.parts for name, job in jobs.items()}, {
            "tt": ["supply", "temperature", "startup", "codes"], "ss": ["supply", "temperature", "startup"],
            "ff": ["supply", "temperature", "startup"], "tt_res_high": ["codes"], "tt_res_low": ["codes"]})
        self.assertEqual(jobs["tt"].startup_vdd, 1.2)
        self.assertEqual(jobs["ss"].code_supply, 16)

    def test_plan_without_a_resistor_corner_fails(self):
        config = RUNS / "no_res.toml"
        config.write_text((CASES / "datasheet_config.toml").read_text().replace('res = "low"', 'res = "typical"'))
        run = datasheet.open_run(make_run("plan_no_res"), config)
        with self.assertRaises(DatasheetError) as caught:
            datasheet.plan(run)
        self.assertIn("res high and res low", str(caught.exception))


class Curves(unittest.TestCase):
    def test_hold_just_inside_and_just_past(self):
        self.assertLess(datasheet.hold("x", 100.0099, 100.0, 1e-4), 1e-4)
        with self.assertRaises(DatasheetError):
            datasheet.hold("x", 100.0101, 100.0, 1e-4)
        with self.assertRaises(DatasheetError):
            datasheet.hold("x", 99.9899, 100.0, 1e-4)
        datasheet.hold("t", 11.19, 11.1, 0.1, relative=False)
        with self.assertRaises(DatasheetError):
            datasheet.hold("t", 11.21, 11.1, 0.1, relative=False)

    def test_t90_takes_the_last_rising_crossing(self):
        time = [0, 1, 2, 3, 4, 5, 6]
        current = [0, 0.5, 0.95, 0.5, 0.85, 0.95, 1.0]
        self.assertAlmostEqual(datasheet.t90(time, current, 1.0, 0, 6), 4.5)
        self.assertAlmostEqual(datasheet.t90(time, current, 1.0, 0, 2), 1 + 0.4 / 0.45)
        self.assertIsNone(datasheet.t90(time, [0, 0.1, 0.2, 0.3, 0.89, 0.89, 0.89], 1.0, 0, 6))
        self.assertIsNone(datasheet.t90(time, current, 1.0, 0, 3))

    def test_columns_of_a_short_line_fail(self):
        path = RUNS / "columns.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(" 1.8 1e-7 1.8 2e-7\n 1.79 1e-7\n")
        with self.assertRaises(DatasheetError):
            datasheet.columns(path, 2)


class Pictures(unittest.TestCase):
    def test_png_over_the_size_limit_fails(self):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
        import numpy
        run = datasheet.open_run(make_run("pictures"), CONFIG)
        figure, axes = pyplot.subplots(figsize=(4, 3))
        axes.plot([1.2, 1.8], [99.9, 100.1])
        small = RUNS / "small.png"
        datasheet.save(figure, small, run)
        self.assertLess(small.stat().st_size, datasheet.PNG_LIMIT)
        figure, axes = pyplot.subplots(figsize=(8, 8))
        axes.imshow(numpy.random.default_rng(7).random((800, 800, 3)), interpolation="nearest")
        with self.assertRaises(DatasheetError) as caught:
            datasheet.save(figure, RUNS / "noise.png", run)
        self.assertIn("over the 200000 allowed", str(caught.exception))


class Document(unittest.TestCase):
    def test_document_names_its_run_and_keeps_its_tables_square(self):
        folder = make_run("document")
        run, lines = table_of(folder)
        pins = [(port, "kind", "function") for port in datasheet.subckt_ports(ROOT / datasheet.SCHEMATIC, "wmf_ref")]
        layout = datasheet.layout_figures(run.report, "wmf_ref", folder / "report.json")
        jobs = {"tt": datasheet.Job("tt", ["startup"], startup_vdd=1.2)}
        files = {"supply": "supply.png", "layout": "layout.png"}
        text = datasheet.render(run, lines, pins, layout, {"files": files, "jobs": jobs}, 1e-5,
                                ("wmf_ref", 115.18, 137.91), ["extracted"])
        first = text.splitlines()[0]
        self.assertTrue(first.startswith(".. Generated by tools/datasheet.py from the signoff run in "))
        self.assertIn(f"verdict PASS), with {datasheet.show(CONFIG)}, on commit {run.commit}", first)
        self.assertIn("   * - lowest output (i_out_low)\n     - tt, ss, ff and 2 resistor corners, 27 C\n     - 98.9\n", text)
        self.assertIn("   * - code 0 over code 16 (trim_range_low, own row)\n", text)
        self.assertIn("   * - box tempco (tempco, stretch)\n", text)
        self.assertEqual(text.count(".. figure:: datasheet/"), 2)
        shapes = list_tables(text)
        self.assertEqual([len(shape) for shape in shapes], [12, len(lines) + 1, 5])
        for shape in shapes:
            self.assertEqual(set(shape), {shape[0]})


def list_tables(text):
    """Cells in each row of each list-table, in order."""
    shapes = []
    inside = False
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            shapes.append([])
            inside = True
        elif inside and line.startswith("   * -"):
            shapes[-1].append(1)
        elif inside and line.startswith("     -"):
            shapes[-1][-1] += 1
        elif inside and line and not line.startswith("   "):
            inside = False
    return shapes


class Symbol(unittest.TestCase):
    SYMBOL = ROOT / "cells" / "wmf_ref" / "wmf_ref.sym"

    def test_symbol_pins_follow_the_subckt_line(self):
        ports = datasheet.subckt_ports(ROOT / datasheet.SCHEMATIC, "wmf_ref")
        self.assertEqual(ports, ["vdd", "vss", "trim4", "trim3", "trim2", "trim1", "trim0",
                                 "isrc0", "isrc1", "isnk0", "isnk1"])
        self.assertEqual(datasheet.check_symbol(self.SYMBOL, ROOT / datasheet.SCHEMATIC, "wmf_ref"), ports)

    def test_swapped_copy_fails(self):
        text = self.SYMBOL.read_text()
        text = text.replace("{name=isnk0 ", "{name=SWAP ").replace("{name=isnk1 ", "{name=isnk0 ").replace("{name=SWAP ", "{name=isnk1 ")
        swapped = RUNS / "swapped.sym"
        swapped.parent.mkdir(parents=True, exist_ok=True)
        swapped.write_text(text)
        self.assertEqual(datasheet.symbol_pins(swapped)[-2:], ["isnk1", "isnk0"])
        with self.assertRaises(DatasheetError) as caught:
            datasheet.check_symbol(swapped, ROOT / datasheet.SCHEMATIC, "wmf_ref")
        self.assertIn("not in the order of the .subckt wmf_ref line", str(caught.exception))

    def test_copy_missing_a_pin_fails(self):
        lines = [line for line in self.SYMBOL.read_text().splitlines() if "{name=trim2 " not in line]
        short = RUNS / "short.sym"
        short.parent.mkdir(parents=True, exist_ok=True)
        short.write_text("\n".join(lines) + "\n")
        with self.assertRaises(DatasheetError):
            datasheet.check_symbol(short, ROOT / datasheet.SCHEMATIC, "wmf_ref")

    def test_testbench_netlists_and_runs(self):
        # xschem exits 1 with no netlist on some runs where HOME has no .xschem folder.
        os.makedirs(Path.home() / ".xschem", exist_ok=True)
        folder = RUNS / "xschem"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
        done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
                               "-o", str(folder), "wmf_ref_tb.sch"], cwd=ROOT / "cells" / "wmf_ref",
                              capture_output=True, text=True, timeout=120)
        netlist = folder / "wmf_ref_tb.spice"
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        text = netlist.read_text()
        self.assertNotIn("IS MISSING", text)
        instance = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
        self.assertEqual(instance, [["x1", "vdd", "vss", "vdd", "vss", "vss", "vss", "vss",
                                     "isrc0", "isrc1", "isnk0", "isnk1", "wmf_ref"]])
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        done = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, capture_output=True, text=True, timeout=300)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        printed = {}
        for line in done.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("i_"):
                printed[words[0]] = float(words[2])
        self.assertEqual(sorted(printed), ["i_snk0_na", "i_snk1_na", "i_src0_na", "i_src1_na", "i_vdd_ua"])
        # Code 16 at tt is the middle of the trim range, so every output is near the 100 nA it was sized for.
        for name in ("i_snk0_na", "i_snk1_na", "i_src0_na", "i_src1_na"):
            self.assertTrue(90 < printed[name] < 110, f"{name} = {printed[name]}")
        self.assertTrue(0 < printed["i_vdd_ua"] < 1, printed)


if __name__ == "__main__":
    RUNS.mkdir(parents=True, exist_ok=True)
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
