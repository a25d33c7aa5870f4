import re
import tomllib

from conftest import ROOT

RTL = ROOT / "rtl" / "iritia_seq.sv"
STAND_IN = ROOT / "benches" / "seq_reset.inc"
NETLIST = ROOT / "cells" / "iritia_seq.spice"
GATE_LEVEL = ".include $ROOT/cells/iritia_seq.spice"
RESET_STATE = ".include $ROOT/benches/seq_reset.inc"
# where the sequencer's state moves (wake), startup, where it powers up held in reset,
# the bench that carries it at every corner of every configuration, and psrr, whose
# figure moves with the operating point's path
KEEP_GATE_LEVEL = {"ac", "psrr", "startup", "wake"}
CONFIGS = [ROOT / "signoff" / "iritia.toml", ROOT / "signoff" / "crossings.toml", ROOT / "signoff" / "common" / "channel.toml"]


def card_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def subckt_line(path):
    for words in card_lines(path):
        if words[0].lower() == ".subckt" and words[1] == "iritia_seq":
            return words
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
    for words in card_lines(STAND_IN):
        if words[0].lower().startswith("r"):
            assert words[2] in ("dvdd", "dvss"), words
            ties[words[1]] = 1 if words[2] == "dvdd" else 0
    return ties


def bench_decks():
    decks = {}
    for config in CONFIGS:
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench:
                decks[bench["name"]] = (config, ROOT / bench["deck"])
    return decks


def test_ports_match_the_gate_level_netlist():
    assert subckt_line(STAND_IN) == subckt_line(NETLIST)


def test_outputs_sit_at_the_reset_state():
    levels = reset_levels()
    assert set(levels) == {"bias_on", "hold", "fast", "ready"}
    assert tied_levels() == levels


def test_stand_in_only_where_rst_n_is_held_low():
    decks = bench_decks()
    for name, (config, deck) in decks.items():
        text = deck.read_text()
        if name in KEEP_GATE_LEVEL:
            assert GATE_LEVEL in text and RESET_STATE not in text, name
        elif RESET_STATE in text:
            assert "benches/fixture.inc" in text and not re.search(r"(?im)^\s*(alter\s+@)?v(rst_n|clk)\b", text), name
    assert KEEP_GATE_LEVEL <= set(decks)


def test_every_stand_in_bench_gives_its_reason():
    for config in CONFIGS:
        blocks = re.split(r"(?m)^\[\[", config.read_text())
        for before, block in zip(blocks, blocks[1:]):
            deck = re.search(r'(?m)^deck = "([^"]+)"', block)
            if block.startswith("bench]]") and deck and RESET_STATE in (ROOT / deck.group(1)).read_text():
                comment = re.search(r"((?:^#.*\n)+)\Z", before, re.M)
                assert comment and "stand-in" in comment.group(1).lower(), f"{config.name}: {deck.group(1)}"
