#!/usr/bin/env python3
"""Wall time and simulated time of each ngspice run that signoff left in its out folder.

A run starts when signoff writes its .log.cmd and ends at the last write of its .log, so the
figures hold only for a finished run. Start times are printed in UTC. CPU time is not in these logs; make check records the
CPU time of the whole signoff process beside them.
"""
import pathlib
import re
import sys
import time

TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I | re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a time")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def runs(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no signoff out folder")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        deck = log.with_suffix(".sp")
        if not log.is_file():
            raise FileNotFoundError(f"{log}: the run has no log")
        simulated = None
        if deck.is_file():
            stops = [seconds(stop) for _, stop in TRAN.findall(deck.read_text(errors="replace"))]
            simulated = sum(stops) * 1e9 if stops else None
        start = command.stat().st_mtime
        wall = log.stat().st_mtime - start
        found.append((str(command.relative_to(folder))[: -len(".log.cmd")], wall, simulated, start))
    if not found:
        raise FileNotFoundError(f"{folder}: no run logs")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: signoff_times.py BUILD/signoff/NAME", file=sys.stderr)
        return 2
    try:
        found = runs(argv[1])
    except (OSError, ValueError) as error:
        print(f"signoff_times: {error}", file=sys.stderr)
        return 1
    print(f"{'run':60s} {'started':>9s} {'wall s':>8s} {'simulated ns':>13s}")
    for name, wall, simulated, start in found:
        shown = f"{simulated:13.1f}" if simulated is not None else f"{'-':>13s}"
        started = time.strftime("%H:%M:%S", time.gmtime(start))
        print(f"{name:60s} {started:>9s} {wall:8.0f} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
