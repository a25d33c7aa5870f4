#!/usr/bin/env python3
"""Sequencer bench: cycle and reset tests in Icarus, then the RTL around the channel model in ngspice."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "iritia_seq.sv"
MODEL = ROOT / "model" / "iritia_rx.va"
NUMBER = r"(-?[\d.]+(?:e[-+]?\d+)?)"

# SCHEDULE
# Times of the channel bench in clock cycles of 32.768 kHz. Ambient changes inside
# the first two power-downs, once the bias is off, and the third power-down falls
# into the second wake's fast acquire. pd edges sit off the clock edges, which fall
# on every half cycle.
PERIOD_US = 1e6 / 32768
RELEASE = 2.2
POWER_DOWN_HIGH = 7.4
AMBIENT_DELAY = 3.6
READY_TIME = 8.0
INTERRUPT_HIGH = 4.3


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from None
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed with status {result.returncode}, log in {folder / log_name}")
    return output


def figure(output, name, source):
    found = re.findall(rf"^\s*{name}\s*=\s*{NUMBER}", output, flags=re.M)
    if not found:
        raise BenchError(f"{source} printed no {name}")
    return float(found[-1])


def ngspice(deck, folder):
    output = run(["ngspice", "-b", deck], folder, Path(deck).stem + ".log")
    # A measure that finds nothing is a failed check, which the deck counts itself.
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.I) and "measure" not in line
              or any(text in line.lower() for text in ("singular", "timestep too small", "is not available"))]
    if errors:
        raise BenchError(f"{deck}: {errors[0].strip()}")
    return output


def icarus(folder, name, sources):
    (folder / "timescale.f").write_text("+timescale+1ns/1ps\n")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-f", "timescale.f", "-o", f"{name}.vvp",
         *map(str, sources)], folder, f"{name}.compile.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def schedule(counts):
    wake = counts["core"] + counts["fast"] + counts["settle"]
    times = {"t_release": RELEASE}
    down = RELEASE + wake + 1 + READY_TIME + 0.3
    for index in (1, 2):
        times[f"t_down{index}"] = down
        times[f"t_up{index}"] = down + POWER_DOWN_HIGH
        down = down + POWER_DOWN_HIGH + wake + 3 + READY_TIME - 0.1
    times["t_down3"] = times["t_up2"] + 3 + counts["core"] + counts["fast"] // 2
    times["t_up3"] = times["t_down3"] + INTERRUPT_HIGH
    times["t_end"] = times["t_up3"] + wake + 3 + READY_TIME + 4
    times["t_amb_up"] = times["t_down1"] + AMBIENT_DELAY
    times["t_amb_down"] = times["t_down2"] + AMBIENT_DELAY
    lines = [f".param {key}_cycles = {value}" for key, value in counts.items()]
    lines.append(f".param wake_cycles = {wake}")
    lines.append(f".param period = {PERIOD_US:.6f}u")
    lines += [f".param {name} = {value * PERIOD_US:.4f}u" for name, value in times.items()]
    lines.append(".param iamb_high = 20u")
    return "\n".join(lines) + "\n"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        # CYCLE AND RESET TESTS
        cycle_log = icarus(work, "seq_tb", [RTL, BENCH / "seq_tb.sv"])
        seq_failures = figure(cycle_log, "seq_failures", "seq_tb")
        counts = {key: int(figure(cycle_log, f"{key}_cycles", "seq_tb")) for key in ("core", "fast", "settle")}
        reset_log = icarus(work, "reset_tb", [RTL, BENCH / "reset_tb.sv"])
        reset_unknowns = figure(reset_log, "reset_unknowns", "reset_tb")

        # CHANNEL MODEL
        run(["iverilog", "-g2012", "-f", "timescale.f", "-o", "iritia_seq.vvp", str(RTL)], work, "cosim.compile.log")
        run(["openvaf", str(MODEL), "-o", "iritia_rx.osdi"], work, "openvaf.log")
        os.environ["ROOT"] = str(ROOT)
        for deck in ("settled.sp", "channel.sp"):
            (work / deck).write_text((BENCH / deck).read_text())
        settled = ngspice("settled.sp", work)
        (work / "settled.inc").write_text(
            "".join(f".param {name} = {figure(settled, name, 'settled.sp'):.6e}\n"
                    for name in ("vod_settled_low", "vod_settled_high")))
        (work / "schedule.inc").write_text(schedule(counts))
        channel = ngspice("channel.sp", work)
        channel_failures = figure(channel, "failures", "channel.sp")
        ready_error = figure(channel, "ready_error_mv", "channel.sp")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in channel.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"seq_failures = {seq_failures:g}")
    print(f"channel_failures = {channel_failures:g}")
    print(f"ready_error_mv = {ready_error:.4g}")
    print(f"failures = {seq_failures + channel_failures:g}")
    print(f"reset_unknowns = {reset_unknowns:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
