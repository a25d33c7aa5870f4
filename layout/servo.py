import os
import sys

import gdstk

from layout import kit
from layout.rows import FingerRow, fingers
from layout.stacks import KINDS, Capacitor, Row, Twin, chain, draw, finger, folded, instances, single

SCHEMATIC = os.path.join(kit.ROOT, "cells", "iritia_servo.spice")
PORTS = ("outp", "outn", "snkp", "snkn", "ibs", "bias_on", "hold", "fast")
SEGMENT = 40.0            # target length of a resistor segment
FOLD_SEGMENT = 100.0      # the folding resistors in long segments, for fewer end contacts
PAIR_ROWS = ("ABBAAB", "BAABBA", "BAABBA", "ABBAAB")

# LANES
# The sinks' nets carry current into the channel's inputs, so their lanes lie
# farthest from the amplifier's, which follow avdd, and a free lane parts every
# group. Side by side in alphabetical order, stage1 beside snkps added 32 fF and
# took the slow corner's supply rejection from 2.3 to 3.9 nA per mV.
LANES = ("ibs", "rep", "vcp", "foldn", "foldp", "mirror", "mirsd", "mirso", "stage1", "zero", "out", "outh", None,
         None, "bias_on", "hold", "fast", None, "outp", "rinp1", "rinp2", "rinp3", "sump", None, "outn", "rinn1",
         "rinn2", "rinn3", "sumn", None, None, "nrefh", "nref", "nrefs", "nrefr", None, "gaten", None, "snkn", "snkns",
         "snknr", None, "gatep", None, "snkp", "snkps", "snkpr")


def pair_rows(sizes):
    """Both input devices in drain pairs over four rows, common-centroid across the
    rows, one dummy at each end of every row.

    The dummies' gates reach the tail on a track of their own: joined to the tail
    strip beside them, they would come within 0.05 um of the next 10 um gate contact."""
    size = sizes["xmpairn"]
    assert sizes["xmpairp"] == size
    units = int(size["nf"])           # drain pairs of both devices
    per_row = units // len(PAIR_ROWS)
    assert per_row * len(PAIR_ROWS) == units and all(len(row) == per_row for row in PAIR_ROWS)
    rows = []
    for pattern in PAIR_ROWS:
        assert pattern.count("A") == pattern.count("B")
        drains = [("foldn", "sumn") if side == "A" else ("foldp", "sump") for side in pattern]
        strips, gates = fingers([None, *drains, None], "tail", "tail")
        rows.append(Row(FingerRow(KINDS[size["model"]], *finger(size), strips, gates, "avss",
                                  [["foldn"], ["foldp"], ["tail"]], top=["sumn", "sump", "tail"], ties=False)))
    return rows


def servo_cell():
    cell = gdstk.Cell("iritia_servo")
    sizes = instances(SCHEMATIC)

    def mos(name, drain, gate, source, body):
        return single(sizes[name], drain, gate, source, body)

    def resistor(name, start, end, segment=SEGMENT):
        return chain(sizes[name], start, end, segment)

    def capacitor(name, top, bottom):
        return Capacitor(sizes[name]["w"], sizes[name]["l"], top, bottom)

    # INTEGRATING CAPACITORS
    integrator = [capacitor("xcref", "sump", "avss"), capacitor("xcint", "sumn", "out")]

    # INPUT RESISTORS
    inputs_p = [resistor("xrinp1", "outp", "rinp1"), resistor("xrinp2", "rinp1", "rinp2"),
                resistor("xrinp3", "rinp2", "rinp3")]
    inputs_n = [resistor("xrinn1", "outn", "rinn1"), resistor("xrinn2", "rinn1", "rinn2"),
                resistor("xrinn3", "rinn2", "rinn3")]

    # SWITCHES AND INVERTERS
    switches = [
        mos("xholdpn", "rinp3", "hold_n", "sump", "avss"),
        mos("xholdnn", "rinn3", "hold_n", "sumn", "avss"),
        mos("xfastpn", "rinp1", "fast", "rinp3", "avss"),
        mos("xfastnn", "rinn1", "fast", "rinn3", "avss"),
        mos("xholdgn", "out", "hold_n", "outh", "avss"),
        mos("xholdrn", "nref", "hold_n", "nrefh", "avss"),
        mos("xinvholdn", "hold_n", "hold", "avss", "avss"),
        mos("xinvfastn", "fast_n", "fast", "avss", "avss"),
        mos("xinvbiasn", "bias_off", "bias_on", "avss", "avss"),
        mos("xinvholdp", "hold_n", "hold", "avdd", "avdd"),
        mos("xinvfastp", "fast_n", "fast", "avdd", "avdd"),
        mos("xinvbiasp", "bias_off", "bias_on", "avdd", "avdd"),
        mos("xholdpp", "rinp3", "hold", "sump", "avdd"),
        mos("xholdnp", "rinn3", "hold", "sumn", "avdd"),
        mos("xfastpp", "rinp1", "fast_n", "rinp3", "avdd"),
        mos("xfastnp", "rinn1", "fast_n", "rinn3", "avdd"),
        mos("xholdgp", "out", "hold", "outh", "avdd"),
        mos("xholdrp", "nref", "hold", "nrefh", "avdd"),
    ]

    # AMPLIFIER
    # stage1's power-down switch, the pair over its tail, the degenerated mirror as a
    # twin, then the cascodes as a twin beside their replica, and the PMOS bias legs
    # from ibs. The switch stands here and not with the others, so that no stage1
    # column runs beside the sinks.
    amplifier = [
        mos("xpdstage1", "stage1", "bias_off", "avss", "avss"),
        mos("xmnbias", "vbn", "vbn", "avss", "avss"),
        mos("xmrepsink", "vcp", "vbn", "avss", "avss"),
        mos("xmtail", "tail", "vbn", "avss", "avss"),
        *pair_rows(sizes),
        Twin(mos("xmmird", "mirror", "mirror", "mirsd", "avss"), mos("xmmiro", "stage1", "mirror", "mirso", "avss")),
        mos("xmout", "out", "stage1", "avss", "avss"),
        Twin(mos("xmcasn", "mirror", "vcp", "foldn", "avdd"), mos("xmcasp", "stage1", "vcp", "foldp", "avdd")),
        mos("xmrep", "vcp", "vcp", "rep", "avdd"),
        mos("xmoutsrc", "out", "ibs", "avdd", "avdd"),
        mos("xmbias", "ibs", "ibs", "avdd", "avdd"),
        mos("xmbiasn", "vbn", "ibs", "avdd", "avdd"),
        mos("xmbiasr", "nref", "ibs", "avdd", "avdd"),
    ]

    # AMPLIFIER RESISTORS
    loads = [resistor("xrmird", "mirsd", "avss"), resistor("xrmiro", "mirso", "avss"),
             resistor("xrzero", "stage1", "zero"), resistor("xrrep", "avdd", "rep")]
    folding = [resistor("xrtopn", "avdd", "foldn", FOLD_SEGMENT), resistor("xrtopp", "avdd", "foldp", FOLD_SEGMENT)]

    # SINKS
    # The N sink's replica between the two sinks it copies, their switches below
    sinks = [
        mos("xswsnkp", "snkpr", "bias_on", "avss", "avss"),
        mos("xswnref", "nrefr", "bias_on", "avss", "avss"),
        mos("xswsnkn", "snknr", "bias_on", "avss", "avss"),
        folded(sizes["xmsnkp"], "snkp", "gatep", "snkps", "avss"),
        folded(sizes["xmnref"], "nref", "nref", "nrefs", "avss"),
        folded(sizes["xmsnkn"], "snkn", "gaten", "snkns", "avss"),
    ]
    degeneration = [
        resistor("xrsnkp", "snkps", "snkpr"),
        resistor("xrnref", "nrefs", "nrefr"),
        resistor("xrsnkn", "snkns", "snknr"),
        resistor("xrgatep", "outh", "gatep"),
        resistor("xrgaten", "nrefh", "gaten"),
    ]

    # GATE FILTERS AND COMPENSATION
    filters = [capacitor("xcgatep", "gatep", "avss"), capacitor("xcgaten", "gaten", "avss")]
    compensation = [capacitor("xccomp", "zero", "out")]

    drawn = {"xcref", "xcint", "xrinp1", "xrinp2", "xrinp3", "xrinn1", "xrinn2", "xrinn3", "xholdpn", "xholdnn",
             "xfastpn", "xfastnn", "xholdgn", "xholdrn", "xinvholdn", "xinvfastn", "xinvbiasn", "xpdstage1",
             "xinvholdp", "xinvfastp", "xinvbiasp", "xholdpp", "xholdnp", "xfastpp", "xfastnp", "xholdgp", "xholdrp",
             "xmnbias", "xmrepsink", "xmtail", "xmpairn", "xmpairp", "xmmird", "xmmiro", "xmout", "xmcasn", "xmcasp",
             "xmrep", "xmoutsrc", "xmbias", "xmbiasn", "xmbiasr", "xrmird", "xrmiro", "xrzero", "xrrep", "xrtopn",
             "xrtopp", "xswsnkp", "xswnref", "xswsnkn", "xrsnkp", "xrnref", "xrsnkn", "xmsnkp", "xmnref", "xmsnkn",
             "xrgatep", "xrgaten", "xcgatep", "xcgaten", "xccomp"}
    assert drawn == set(sizes), sorted(set(sizes) ^ drawn)

    stacks = [inputs_p, inputs_n, integrator, sinks + switches, amplifier + compensation, loads, folding, degeneration,
              filters]
    outline = draw(cell, stacks, PORTS, lanes=LANES)
    return cell, outline


if __name__ == "__main__":
    kit.write(servo_cell()[0], sys.argv[1])
