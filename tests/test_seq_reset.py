"""The sequencer's reset-state stand-in in benches/seq_reset.inc agrees with the RTL."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "iritia_seq.sv"
STAND_IN = ROOT / "benches" / "seq_reset.inc"
NETLIST = ROOT / "cells" / "iritia_seq.spice"


def subckt_line(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt iritia_seq"):
            return line.split()
    raise AssertionError(f"{path.name}: no .subckt iritia_seq")


def reset_levels():
    """Output levels in the reset state, from the state encoding and the output assignment."""
    text = RTL.read_text()
    reset = re.search(r"if \(!rst_n\) begin\s+state\s*<=\s*(\w+);", text)
    assert reset, "no reset assignment of state"
    code = re.search(rf"localparam logic \[4:0\] {reset.group(1)}\s*=\s*5'b([01]{{5}});", text)
    assert code, f"no encoding of {reset.group(1)}"
    outputs = re.search(r"assign \{([\w, ]+)\} = state\[4:1\];", text)
    assert outputs, "no output assignment"
    names = [name.strip() for name in outputs.group(1).split(",")]
    return dict(zip(names, (int(bit) for bit in code.group(1)[:4])))


def tied_levels():
    ties = {}
    for line in STAND_IN.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("r"):
            net, rail = words[1], words[2]
            assert rail in ("dvdd", "dvss"), line
            ties[net] = 1 if rail == "dvdd" else 0
    return ties


def test_ports_match_the_gate_level_netlist():
    assert subckt_line(STAND_IN) == subckt_line(NETLIST)


def test_outputs_sit_at_the_reset_state():
    levels = reset_levels()
    assert set(levels) == {"bias_on", "hold", "fast", "ready"}
    assert tied_levels() == levels
