import os
import sys

import gdstk

from layout import kit
from layout.rows import FingerRow
from layout.stacks import Row, chain, draw, finger, instances, row, series

SCHEMATIC = os.path.join(kit.ROOT, "cells", "iritia_bias.spice")
PORTS = ("iref", "vbn", "vbp", "vcn", "vcp", "ibs", "bias_on")
SEGMENT = 28.0            # target length of a resistor segment


def vbn_filter(size):
    """The vbn filter capacitor: gate fingers on vbn, every strip on avss, which is
    also its body, so the strips take one avss band to the ring."""
    count = int(size["nf"])
    w, l = finger(size)
    return Row(FingerRow("n", w, l, ["avss"] * (count + 1), ["vbn"] * count, "avss", [["avss"]], top=["vbn"]))


def bias_cell():
    cell = gdstk.Cell("iritia_bias")
    sizes = instances(SCHEMATIC)

    def single(name, drain, gate, source, body, kind="n"):
        return row(kind, *finger(sizes[name]), [drain, source], [gate], body)

    def pair(left, right, left_drain, right_drain, gate, source, kind="n"):
        """Two single-finger devices on a shared source, or one above the other where the sizes differ."""
        if finger(sizes[left]) != finger(sizes[right]):
            return [single(left, left_drain, gate, source, source, kind), single(right, right_drain, gate, source, source, kind)]
        return [row(kind, *finger(sizes[left]), [left_drain, source, right_drain], [gate, gate], source)]

    def folded(name, drain, gate, source, body, kind):
        count = int(sizes[name]["nf"])
        strips = [drain if k % 2 == 0 else source for k in range(count + 1)]
        return row(kind, *finger(sizes[name]), strips, [gate] * count, body)

    # NMOS MIRROR
    # The tail-unit reference beside its vbp copy on one source, the vcp and servo
    # legs in the rows either side, each at the schematic's finger width.
    mirror = [
        single("xncp", "vcp", "vbn", "avss", "avss"),
        *pair("xnref", "xnbp", "nref", "nbp", "vbn", "avss"),
        single("xnbs", "nbs", "vbn", "avss", "avss"),
    ]
    cascodes = [
        single("xnrefc", "iref", "vref", "nref", "avss"),
        single("xnbpc", "vbp", "vref", "nbp", "avss"),
        single("xnbsc", "ibs", "vref", "nbs", "avss"),
    ]

    # PMOS
    # vbp's diode beside its vcn copy on one source, then the cascode and the vcp diode
    stack = sorted((name for name in sizes if name.startswith("xpcp")), key=lambda name: int(name[4:]))
    pmos = [
        single("xpdvbp", "vbp", "bias_on", "avdd", "avdd", "p"),
        single("xinvp", "bias_off", "bias_on", "avdd", "avdd", "p"),
        *pair("xpbp", "xpcn", "pbp", "vcn", "vbp", "avdd", "p"),
        folded("xpbpc", "vbp", "vcp", "pbp", "avdd", "p"),
        series([sizes[name] for name in stack], "avdd", "vcp", "vcp", "avdd"),
    ]

    # SWITCHES AND VCN
    switches = [
        single("xinvn", "bias_off", "bias_on", "avss", "avss"),
        single("xpdvbn", "vbn", "bias_off", "avss", "avss"),
        single("xswref", "vrefb", "bias_on", "avss", "avss"),
        single("xncn", "vcn", "vcn", "avss", "avss"),
        vbn_filter(sizes["xcvbn"]),
    ]

    # RESISTORS
    divider = [chain(sizes["xrbot"], "vrefb", "vref", SEGMENT), chain(sizes["xrtop"], "vref", "avdd", SEGMENT)]
    switches.append(chain(sizes["xrfilt"], "iref", "vbn", SEGMENT))

    drawn = {"xncp", "xnref", "xnbp", "xnbs", "xcvbn", "xnrefc", "xnbpc", "xnbsc", "xpdvbp", "xinvp", "xpbp", "xpcn",
             "xpbpc", *stack, "xinvn", "xpdvbn", "xswref", "xncn", "xrfilt", "xrbot", "xrtop"}
    assert drawn == set(sizes), sorted(set(sizes) ^ drawn)

    outline = draw(cell, [divider, switches, mirror + cascodes, pmos], PORTS)
    return cell, outline


if __name__ == "__main__":
    kit.write(bias_cell()[0], sys.argv[1])
