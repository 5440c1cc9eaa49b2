#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE / "gpio_loop.tcl"
# Sections of gpio_loop.tcl in order, with the paths each must report
SECTIONS = [
    ("libraries and netlist", 0),
    ("setup check", 0),
    ("worst setup paths", 3),
    ("worst hold path", 1),
    ("pad OUT to PAD", 2),
    ("pad OE_N to PAD", None),
    ("slew and capacitance limits", 0),
    ("worst slack", 0),
    ("end", 0),
]
TIMEOUT_S = 300


def timing_groups(pad_lib):
    """Timing type and table classes of each timing group of the pad library."""
    text = pathlib.Path(pad_lib).read_text(errors="replace")
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    groups = []
    for start in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text):
        depth, at = 1, start.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise ValueError(f"{pad_lib}: a timing group is not closed")
        body = text[start.end():at - 1]
        kind = re.search(r"\btiming_type\s*:\s*\"?(\w+)", body)
        related = re.search(r"\brelated_pin\s*:\s*\"?([\w\[\]]+)", body)
        classes = set(re.findall(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(", body))
        groups.append((related.group(1) if related else "?", kind.group(1) if kind else "combinational", classes))
    return groups


def judge(log, status, oe_arc):
    """Every failure of an OpenSTA log, as text; an empty list passes."""
    failures = []
    if status is None:
        failures.append(f"OpenSTA did not end within {TIMEOUT_S} s")
    elif status != 0:
        failures.append(f"OpenSTA exited with {status}")
    for line in log.splitlines():
        if re.search(r"\b(Warning|Error)\b", line):
            failures.append(f"OpenSTA: {line.strip()}")
        if "VIOLATED" in line:
            failures.append(f"violated: {line.strip()}")
    found = re.findall(r"^== (.+)$", log, re.M)
    wanted = [name for name, _ in SECTIONS]
    if found != wanted:
        missing = [name for name in wanted if name not in found]
        failures.append(f"missing report sections: {', '.join(missing)}" if missing else
                        f"report sections {', '.join(found)} out of order")
        return failures
    bodies = dict(zip(found, re.split(r"^== .+$", log, flags=re.M)[1:]))
    for name, paths in SECTIONS:
        body = bodies[name]
        if paths is None:
            paths = 1 if oe_arc else 0
            if not oe_arc and "No paths found." not in body:
                failures.append(f"{name}: the pad library has no arc from OE_N, yet a path was reported")
        elif "No paths found." in body:
            failures.append(f"{name}: no paths found")
        slacks = len(re.findall(r"slack \((MET|VIOLATED)\)", body))
        if slacks != paths:
            failures.append(f"{name}: {slacks} paths reported, not {paths}")
    if not re.search(r"^linked [1-9][0-9]* instances$", bodies["libraries and netlist"], re.M):
        failures.append("libraries and netlist: no linked instances")
    for bound in ("max", "min"):
        if not re.search(rf"^worst slack {bound} -?[0-9.]+$", bodies["worst slack"], re.M):
            failures.append(f"worst slack: no {bound} figure")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Time a mapped netlist with OpenSTA and judge its log.")
    parser.add_argument("--pad-lib", required=True)
    parser.add_argument("--core-lib", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--log", required=True, help="where OpenSTA's log is written")
    parser.add_argument("--sta", default="sta")
    arguments = parser.parse_args()
    for label, path in (("pad library", arguments.pad_lib), ("core library", arguments.core_lib),
                        ("mapped netlist", arguments.netlist)):
        if not pathlib.Path(path).is_file():
            print(f"FAIL {path}: no {label}", file=sys.stderr)
            return 1
    environment = dict(os.environ, PAD_LIB=arguments.pad_lib, CORE_LIB=arguments.core_lib, NETLIST=arguments.netlist)
    command = [arguments.sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
        log, status = run.stdout + run.stderr, run.returncode
    except FileNotFoundError:
        print(f"FAIL no {arguments.sta} on PATH", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired as timeout:
        log, status = (timeout.stdout or b"").decode(errors="replace"), None
    pathlib.Path(arguments.log).write_text(log)
    try:
        groups = timing_groups(arguments.pad_lib)
    except ValueError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    oe_arc = any(kind in ("three_state_enable", "three_state_disable") for _, kind, _ in groups)
    failures = judge(log, status, oe_arc)
    for failure in failures:
        print(f"FAIL {failure}")
    slacks = ", ".join(f"{bound} {value} ns" for bound, value in re.findall(r"^worst slack (max|min) (-?[0-9.]+)$", log, re.M))
    print(f"OpenSTA on {arguments.netlist}: {len(failures)} failures" + (f", worst slack {slacks}" if slacks else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
