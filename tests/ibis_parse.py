#!/usr/bin/env python3
import argparse
import json
import math
import subprocess
import sys

RELATIVE = 1e-9
IV_KEYWORDS = {"Pulldown": "pulldown", "Pullup": "pullup", "GND Clamp": "gnd_clamp", "POWER Clamp": "power_clamp"}
WAVEFORM_KEYWORDS = {"Rising Waveform": "rising_waveform", "Falling Waveform": "falling_waveform"}
RAIL_MODELS = {"POWER", "GND", "NC", "CIRCUITCALL"}


class Fail(Exception):
    pass


def same(ours, theirs):
    if ours is None or theirs is None:
        return ours is None and theirs is None
    if ours == theirs:
        return True
    return math.isfinite(ours) and math.isfinite(theirs) and \
        abs(ours - theirs) <= RELATIVE * max(abs(ours), abs(theirs))


class Comparison:
    def __init__(self):
        self.differences = []
        self.values = 0
        self.tables = 0

    def value(self, where, ours, theirs):
        self.values += 1
        if not same(ours, theirs):
            self.differences.append(f"{where}: ixems {ours}, pyibis-ami {theirs}")
            return False
        return True

    def text(self, where, ours, theirs):
        self.values += 1
        if ours != theirs:
            self.differences.append(f"{where}: ixems '{ours}', pyibis-ami '{theirs}'")

    def missing(self, where, what):
        self.differences.append(f"{where}: {what}")

    def report(self, where, before):
        self.tables += 1
        print(f"{where}: {self.values - before} values compared")

    # pyibis-ami reads "typ NA NA" as [typ] and an NA min or max as the typ value
    def triple(self, where, ours, theirs):
        if not isinstance(theirs, list):
            self.missing(where, f"pyibis-ami read {theirs!r}, not typ, min and max")
            return
        if len(theirs) == 1:
            theirs = [theirs[0], None, None]
            ours = list(ours)
        else:
            ours = [ours[0]] + [ours[0] if value is None else value for value in ours[1:]]
        if len(theirs) != 3:
            self.missing(where, f"pyibis-ami read {len(theirs)} values, not 3")
            return
        for column, name in enumerate(("typ", "min", "max")):
            self.value(f"{where} {name}", ours[column], theirs[column])


def load_ours(path, json_path, ixems):
    if json_path:
        try:
            with open(json_path, encoding="utf-8") as handle:
                return json.load(handle)
        except (OSError, ValueError) as error:
            raise Fail(f"cannot read the JSON of ixems from {json_path}: {error}") from error
    try:
        run = subprocess.run([ixems, "ibis-read", path], capture_output=True, text=True, check=False)
    except OSError as error:
        raise Fail(f"cannot run {ixems}: {error}") from error
    if run.returncode != 0:
        raise Fail(f"ixems ibis-read failed ({run.returncode}): {run.stderr.strip()}")
    try:
        return json.loads(run.stdout)
    except ValueError as error:
        raise Fail(f"ixems ibis-read printed no JSON: {error}") from error


def parse_theirs(path):
    try:
        from importlib.metadata import version
        from pyibisami.ibis.parser import parse_ibis_file
    except ImportError as error:
        raise Fail(f"cannot import pyibis-ami ({error}); make venv-ibis and run this with its python") from error
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise Fail(f"cannot read {path}: {error}") from error
    try:
        message, parsed = parse_ibis_file(text)
    except Exception as error:  # pylint: disable=broad-exception-caught
        raise Fail(f"pyibis-ami failed on {path}: {type(error).__name__}: {error}") from error
    if message != "Success!":
        raise Fail(f"pyibis-ami could not parse {path}: {message}")
    if parsed.get("warnings"):
        raise Fail(f"pyibis-ami warns about {path}: " + "; ".join(parsed["warnings"]))
    return parsed, version("pyibis-ami")


def compare_components(ours, theirs, check):
    their_components = theirs["components"]
    if sorted(their_components) != sorted(c["name"] for c in ours["components"]):
        check.missing("[Component]", f"ixems has {sorted(c['name'] for c in ours['components'])}, "
                                     f"pyibis-ami {sorted(their_components)}")
    for component in ours["components"]:
        if component["name"] not in their_components:
            continue
        their = their_components[component["name"]]
        where = f"[Component] {component['name']}"
        before = check.values
        check.text(f"{where} [Manufacturer]", component["manufacturer"], their._mfr)
        for key in ("r_pkg", "l_pkg", "c_pkg"):
            if key not in their._pkg:
                check.missing(f"{where} [Package]", f"pyibis-ami has no {key}")
            else:
                check.triple(f"{where} {key}", component[key], their._pkg[key])
        pins = {f"{pin['name']}({pin['signal']})": pin["model"]
                for pin in component["pins"] if pin["model"].upper() not in RAIL_MODELS}
        if sorted(pins) != sorted(their.pins):
            check.missing(f"{where} [Pin]", f"ixems has {sorted(pins)}, pyibis-ami {sorted(their.pins)}")
        for name, model in pins.items():
            if name in their.pins:
                their_model, rlc = their.pins[name]
                check.text(f"{where} pin {name}", model, their_model)
                if rlc:
                    check.missing(f"{where} pin {name}", f"pyibis-ami read per-pin values {rlc}")
        check.report(f"{where}, [Package] and [Pin]", before)


def compare_model(model, their, check):
    name = model["name"]
    raw = getattr(their, "_subDict", None)
    if not isinstance(raw, dict):
        raise Fail("this pyibis-ami keeps no _subDict in its Model; ibis_parse.py must learn its new layout")

    before = check.values
    for key in ("model_type", "polarity", "enable"):
        if model[key]:
            check.text(f"[Model] {name} {key}", model[key], raw.get(key))
        elif key in raw:
            check.missing(f"[Model] {name} {key}", f"pyibis-ami read {raw[key]!r}, ixems nothing")
    for key in ("vinl", "vinh", "vmeas", "cref", "rref", "vref"):
        if key not in raw:
            check.missing(f"[Model] {name}", f"pyibis-ami has no {key}")
        else:
            check.value(f"[Model] {name} {key}", model[key], raw[key])
    check.triple(f"[Model] {name} C_comp", model["c_comp"], their.ccomp)
    check.triple(f"[Model] {name} [Voltage Range]", model["voltage_range"], raw.get("voltage_range"))
    check.triple(f"[Model] {name} [Temperature Range]", model["temperature_range"], raw.get("temperature_range"))
    check.report(f"[Model] {name} parameters, C_comp and ranges", before)

    ours_iv = {table["keyword"]: table["rows"] for table in model["iv"]}
    for keyword, key in IV_KEYWORDS.items():
        where = f"[Model] {name} [{keyword}]"
        if (keyword in ours_iv) != (key in raw):
            check.missing(where, "only ixems has it" if keyword in ours_iv else "only pyibis-ami has it")
            continue
        if keyword not in ours_iv:
            continue
        rows, their_rows = ours_iv[keyword], raw[key]
        if len(rows) != len(their_rows):
            check.missing(where, f"ixems has {len(rows)} rows, pyibis-ami {len(their_rows)}")
            continue
        before = check.values
        for number, (row, (voltage, currents)) in enumerate(zip(rows, their_rows), start=1):
            check.value(f"{where} row {number} voltage", row[0], voltage)
            for column, label in enumerate(("typ", "min", "max")):
                check.value(f"{where} row {number} I({label})", row[1 + column], currents[column])
        check.report(where, before)

    where = f"[Model] {name} [Ramp]"
    ramp = raw.get("ramp")
    if not isinstance(ramp, dict):
        check.missing(where, "pyibis-ami read no [Ramp]")
    else:
        before = check.values
        for edge, dv, dt in (("rising", "dv_rise", "dt_rise"), ("falling", "dv_fall", "dt_fall")):
            ratios = [None if a is None or b is None else a / b for a, b in zip(model["ramp"][dv], model["ramp"][dt])]
            theirs = ramp.get(edge, [])
            if len(theirs) != 3:
                check.missing(f"{where} {edge}", f"pyibis-ami read {len(theirs)} ratios, not 3")
                continue
            for column, label in enumerate(("typ", "min", "max")):
                check.value(f"{where} dV/dt {edge} {label}", ratios[column], theirs[column])
        check.value(f"{where} R_load", model["ramp"]["r_load"], ramp.get("load"))
        check.report(where, before)

    # pyibis-ami skips waveform tables, so only their presence can be held against ours
    ours_waveforms = {waveform["keyword"]: waveform for waveform in model["waveforms"]}
    for keyword, key in WAVEFORM_KEYWORDS.items():
        where = f"[Model] {name} [{keyword}]"
        if (keyword in ours_waveforms) != (key in raw):
            check.missing(where, "only ixems has it" if keyword in ours_waveforms else "only pyibis-ami has it")
            continue
        if keyword not in ours_waveforms:
            continue
        if raw[key] != "(Skipped.)":
            raise Fail(f"{where}: this pyibis-ami reads waveforms ({type(raw[key]).__name__}); "
                       "ibis_parse.py must learn to compare them")
        values = 4 + 4 * len(ours_waveforms[keyword]["rows"])
        print(f"{where}: present in both, its {values} values not compared because pyibis-ami skips waveforms")


def compare(ours, theirs):
    check = Comparison()
    before = check.values
    check.value("[IBIS Ver]", float(ours["ibis_version"]), theirs.get("ibis_ver"))
    check.text("[File Name]", ours["file_name"], theirs.get("file_name"))
    check.text("[File Rev]", ours["file_rev"], theirs.get("file_rev"))
    check.report("header", before)

    compare_components(ours, theirs, check)

    their_models = theirs["models"]
    our_names = [model["name"] for model in ours["models"]]
    if sorted(our_names) != sorted(their_models):
        check.missing("[Model]", f"ixems has {sorted(our_names)}, pyibis-ami {sorted(their_models)}")
    for model in ours["models"]:
        if model["name"] in their_models:
            compare_model(model, their_models[model["name"]], check)
    return check


def main():
    parser = argparse.ArgumentParser(description="Hold the tables that ixems reads from an IBIS file against "
                                                 "those that pyibis-ami reads from it.")
    parser.add_argument("ibs", help="the .ibs file")
    parser.add_argument("json", nargs="?", help="the output of ixems ibis-read for that file")
    parser.add_argument("--ixems", help="run this ixems binary's ibis-read instead of reading a JSON file")
    arguments = parser.parse_args()
    if bool(arguments.json) == bool(arguments.ixems):
        parser.error("give either the JSON of ixems ibis-read or --ixems BINARY")

    try:
        theirs, version = parse_theirs(arguments.ibs)
        ours = load_ours(arguments.ibs, arguments.json, arguments.ixems)
        check = compare(ours, theirs)
    except Fail as failure:
        print(f"ibis_parse: FAIL: {failure}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError) as error:
        print(f"ibis_parse: FAIL: unexpected layout ({type(error).__name__}: {error})", file=sys.stderr)
        return 1

    if check.differences:
        for difference in check.differences:
            print(f"ibis_parse: DIFF {difference}", file=sys.stderr)
        print(f"ibis_parse: FAIL: {len(check.differences)} differences between ixems and pyibis-ami {version}",
              file=sys.stderr)
        return 1
    print(f"ibis_parse: PASS: {check.values} values in {check.tables} tables agree between ixems and "
          f"pyibis-ami {version}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
