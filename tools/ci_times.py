#!/usr/bin/env python3
"""Print where the time of finished signoff runs went, per configuration, bench and corner."""
import ctypes
import json
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# Log names of one run of a bench: the deck, its post script, or a command bench.
KEYS = ("run", "post", "command")
SAMPLE = re.compile(r"_sample_\d+$")
CONDITION = re.compile(r"_[A-Za-z][A-Za-z0-9]*_[-+]?[0-9][\w.+-]*$")


class Statx(ctypes.Structure):
    _fields_ = [("head", ctypes.c_uint8 * 80), ("btime_sec", ctypes.c_int64), ("btime_nsec", ctypes.c_uint32),
                ("rest", ctypes.c_uint8 * 172)]


STATX_BTIME = 0x800
AT_FDCWD = -100
try:
    _statx = ctypes.CDLL(None, use_errno=True).statx
except (OSError, AttributeError):
    _statx = None


def birth(path):
    """Creation time of a file, or None where the kernel or file system does not keep it."""
    if _statx is None:
        return None
    found = Statx()
    if _statx(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME, ctypes.byref(found)) != 0:
        return None
    if not int.from_bytes(bytes(found.head[:4]), sys.byteorder) & STATX_BTIME or found.btime_sec == 0:
        return None
    return found.btime_sec + found.btime_nsec * 1e-9


def log_seconds(log):
    """Seconds that one tool ran, and whether they include the wait for a core.

    signoff writes KEY.log.cmd before it waits for a free core and creates KEY.log once it has one, so the
    log's creation time is the start. Without creation times the command file's is taken, wait included.
    """
    end = log.stat().st_mtime
    start = birth(log)
    if start is not None:
        return max(0.0, end - start), False
    command = log.with_name(log.name + ".cmd")
    if not command.exists():
        raise SystemExit(f"{log}: no {command.name} and no creation time, so its start is unknown")
    return max(0.0, end - command.stat().st_mtime), True


def corner_of(point):
    """The corner's name from a run's folder name, which signoff makes from 'corner name=value sample seed'."""
    name = SAMPLE.sub("", point)
    while CONDITION.search(name):
        name = CONDITION.sub("", name, count=1)
    return name


def runs(spec):
    """[(bench, corner, point, seconds, waited)] for every run under a spec folder."""
    found = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = [folder / f"{key}.log" for key in KEYS if (folder / f"{key}.log").exists()]
        if not logs:
            continue
        times = [log_seconds(log) for log in logs]
        found.append((folder.parent.name, corner_of(folder.name), folder.name,
                      sum(seconds for seconds, _ in times), any(waited for _, waited in times)))
    return found


def wall(folder):
    """Seconds from the start of the run to its report, or None if it has no report.

    Each run truncates the lock file .signoff, which sets its modification time, and may keep an older file.
    """
    report, mark = folder / "report.json", folder / ".signoff"
    if not report.exists() or not mark.exists():
        return None
    return report.stat().st_mtime - mark.stat().st_mtime


def checks(folder):
    report = folder / "report.json"
    if not report.exists():
        return {}
    return {name: result.get("seconds", 0.0) for name, result in json.loads(report.read_text()).get("checks", {}).items()}


def minutes(seconds):
    if seconds is None:
        return "unfinished"
    whole = round(seconds)
    return f"{whole // 60} min {whole % 60:02d} s" if whole >= 60 else f"{whole} s"


def table(heading, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heading, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(heading, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines


def configuration(name, folder):
    lines = [f"## {name}: {minutes(wall(folder))} from start to report"]
    seconds = checks(folder)
    if seconds:
        lines += ["", *table(["check", "seconds"], [[check, f"{value:.0f}"] for check, value in
                                                    sorted(seconds.items(), key=lambda item: -item[1])])]
    found = runs(folder / "spec")
    if found:
        lines += ["", *bench_lines(found)]
    for fault in sorted((folder / "faults").glob("*/run")):
        inner = runs(fault / "spec")
        lines += ["", f"### fault {fault.parent.name}: {minutes(wall(fault))} from start to report"]
        if inner:
            lines += ["", *bench_lines(inner)]
    return lines


def bench_lines(found):
    benches, corners = defaultdict(list), defaultdict(float)
    for bench, corner, _, seconds, _ in found:
        benches[bench].append(seconds)
        corners[bench, corner] += seconds
    rows = [[bench, len(times), f"{sum(times):.0f}", f"{max(times):.0f}"]
            for bench, times in sorted(benches.items(), key=lambda item: -sum(item[1]))]
    total = sum(seconds for _, _, _, seconds, _ in found)
    rows.append(["all", len(found), f"{total:.0f}", f"{max(seconds for _, _, _, seconds, _ in found):.0f}"])
    lines = table(["bench", "runs", "run seconds", "longest run"], rows)
    names = list(dict.fromkeys(corner for _, corner, _, _, _ in found))
    lines += ["", *table(["bench", *names], [[bench, *(f"{corners[bench, corner]:.0f}" if (bench, corner) in corners else "-"
                                                       for corner in names)] for bench in benches])]
    slowest = max(found, key=lambda run: run[3])
    lines += ["", f"slowest run: {slowest[0]} {slowest[2]}, {minutes(slowest[3])}"]
    if any(waited for *_, waited in found):
        lines += ["", "The file system keeps no creation times, so run seconds include any wait for a free core."]
    return lines


def main(arguments):
    folders = [Path(argument) for argument in arguments] or sorted(
        path for path in Path("build/signoff").glob("*") if (path / "report.json").exists())
    if not folders:
        raise SystemExit("no finished signoff run under build/signoff")
    lines = []
    for folder in folders:
        if not (folder / ".signoff").exists():
            raise SystemExit(f"{folder} is not a signoff run's folder")
        lines += [*configuration(folder.name, folder), ""]
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main(sys.argv[1:])
