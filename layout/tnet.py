import os
import sys

import gdstk

from layout import kit

SCHEMATIC = os.path.join(kit.ROOT, "cells", "iritia_tnet.spice")

# PLACEMENT
MIM_RIGHT = 31.2          # right edge of every MIM's bottom plate
MIM_GAP = 2.0
FEEDBACK_GAP = 3.0        # CFO to CF, for the J tab between them
SWITCH_X = 33.7           # CT switch column
BUS_WIDTH = 0.6
CT0_BUS = 35.9            # left edges of the vertical met3 buses
CT1_BUS = 37.1
K_BUS = 38.3
RT_X = 41.0               # RT string column
RT_SWITCH_X = 44.2
RT0_BUS = 45.7
RT1_BUS = 46.9
RF_X = 50.8               # RF1 and RF2 in one guard ring
J_WIDTH = 1.8             # J route on met4 over the top of C0
LEAD_RIGHT = -2.0         # right edge of the code-0 lead column, left of the MIMs
LEAD_GAP = 2.0
PORT_DROP = 3.8           # in and out ports below the RF pads

# Magic adds the met4 over met3 inside a MIM as wiring, on top of the plate capacitance
# that the model already holds, about 4% of each capacitor. Each top plate is therefore
# contacted by a via3 strip over a fifth of its width, along the edge named here ("-"
# east, "+" west, before any turn), where its routes arrive.
TOP_COVERAGE = 20
TOP_EDGE = {"xc0": "-", "xc1": "-", "xc2": "-", "xcf": "+", "xcfo": "+", "xcla": "+", "xclb": "-"}


def mim(sizes, name):
    return kit.mim(sizes[name]["w"], sizes[name]["l"], ccov=f"{TOP_EDGE[name]}{TOP_COVERAGE}")


def mim_stack(sizes):
    """C1, C2 and C0 right-aligned in one column over a row holding CF and, where
    the schematic has it, CFO.

    CFO is turned over so that its top plate faces CF, whose bottom plate reaches it
    by a tab and a bridge.
    """
    row_cells = [mim(sizes, name) for name in ("xcf", "xcfo") if name in sizes]
    row = max(kit.mim_terminals(cell)["plate"][3] - kit.mim_terminals(cell)["plate"][1] for cell in row_cells)

    placed = {}
    bottom = row + MIM_GAP
    for name in ("c1", "c2", "c0"):
        cell = mim(sizes, "x" + name)
        terminals = kit.mim_terminals(cell)
        x = MIM_RIGHT - terminals["plate"][2]
        y = bottom - terminals["plate"][1]
        placed[name] = (cell, x, y, 0, {key: kit.transform(box, x, y) for key, box in terminals.items()})
        bottom = y + terminals["plate"][3] + MIM_GAP

    terminals = kit.mim_terminals(row_cells[0])
    x = MIM_RIGHT - terminals["plate"][2]
    placed["cf"] = (row_cells[0], x, row / 2, 0, {key: kit.transform(box, x, row / 2) for key, box in terminals.items()})
    if len(row_cells) > 1:
        terminals = kit.mim_terminals(row_cells[1])
        turned = {key: kit.transform(box, rotation=180) for key, box in terminals.items()}
        x = placed["cf"][4]["plate"][0] - FEEDBACK_GAP - turned["plate"][2]
        placed["cfo"] = (row_cells[1], x, row / 2, 180,
                         {key: kit.transform(box, x, row / 2, 180) for key, box in terminals.items()})
    return placed, row


def moved(terminals, x, y):
    """A device's terminal boxes, lists of boxes included, at its place in the cell."""
    return {key: [kit.transform(box, x, y) for box in boxes] if isinstance(boxes, list)
            else kit.transform(boxes, x, y) for key, boxes in terminals.items()}


def strip_vias(cell, strip, y0, y1):
    """via1 cuts up the middle of a source or drain strip, with met2 over them."""
    center = (strip[0] + strip[2]) / 2
    kit.via_stack(cell, "met1", "met2", center - 0.075, y0, center + 0.075, y1)


def stacked_terminals(cell, x, y):
    """Terminals of a generated MOS pair (m = 2) at its place: strips per device,
    lower device first, the gate contacts from the bottom up, and the ring's left bar."""
    metal = kit.shapes(cell, kit.MET1)
    ring = kit.mos_terminals(cell)["ring"]
    devices, taken = [], set()
    for diff in sorted(kit.shapes(cell, kit.DIFF), key=lambda b: b[1]):
        strips = sorted(b for b in metal if b[1] >= diff[1] - 0.01 and b[3] <= diff[3] + 0.01
                        and b[0] >= diff[0] - 0.01 and b[2] <= diff[2] + 0.01)
        taken.update(strips)
        devices.append([kit.transform(b, x, y) for b in strips])
    inside = [b for b in metal if b not in taken and b[0] > ring[0] + 0.2 and b[2] < ring[2] - 0.2
              and b[1] > ring[1] + 0.2 and b[3] < ring[3] - 0.2]
    gates = [kit.transform(b, x, y) for b in sorted(inside, key=lambda b: b[1])]
    bars = [b for b in metal if b not in taken and b not in inside]
    left_bar = kit.transform(min(bars, key=lambda b: (b[0], b[1] - b[3])), x, y)
    return devices, gates, left_bar


def ct_switch(cell, size, y, gate_bus, plate, k_bus):
    """One two-finger CT switch: middle strip to its MIM's bottom plate, outer strips to k."""
    device = kit.nfet(size["w"] / 2, size["l"], 2, viagl=100, viagr=100)
    kit.place(cell, device, SWITCH_X, y)
    terminals = moved(kit.mos_terminals(device), SWITCH_X, y)
    left, middle, right = terminals["strips"]

    # capacitor side, west to a tab on the plate
    strip_vias(cell, middle, y + 0.4, y + 2.0)
    kit.rect(cell, "met2", MIM_RIGHT - 0.2, y + 0.4, middle[2] + 0.07, y + 2.0)
    kit.rect(cell, "met3", plate[2] - 1.0, y + 0.4, MIM_RIGHT + 0.8, y + 2.0)
    kit.via_stack(cell, "met2", "met3", MIM_RIGHT - 0.2, y + 0.4, MIM_RIGHT + 0.8, y + 2.0)

    # k side, east to its bus
    strip_vias(cell, left, y - 2.0, y - 0.4)
    strip_vias(cell, right, y - 2.0, y - 0.4)
    kit.rect(cell, "met2", left[0] - 0.07, y - 2.0, k_bus + BUS_WIDTH, y - 0.4)
    kit.via_stack(cell, "met2", "met3", k_bus, y - 2.0, k_bus + BUS_WIDTH, y - 0.4)

    # both gate contacts, east to the code bus
    for pad in terminals["gates_top"] + terminals["gates_bottom"]:
        cx, cy = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        kit.via_point(cell, "met1", "met2", cx, cy, long="x")
        kit.rect(cell, "met2", cx, cy - 0.13, gate_bus + BUS_WIDTH, cy + 0.13)
        kit.via_stack(cell, "met2", "met3", gate_bus, cy - 0.2, gate_bus + BUS_WIDTH, cy + 0.2, long="x")
    return terminals["ring_met1"]


def tnet_cell():
    cell = gdstk.Cell("iritia_tnet")
    sizes = kit.schematic_sizes(SCHEMATIC)
    rings = []

    # CAPACITORS
    mims, row = mim_stack(sizes)
    for name, (device, x, y, rotation, _) in mims.items():
        kit.place(cell, device, x, y, rotation)
    drawn = {"x" + name for name in mims}
    c0, c1, c2, cf = (mims[name][4] for name in ("c0", "c1", "c2", "cf"))
    cfo = mims["cfo"][4] if "cfo" in mims else None
    j_top = c0["plate"][3] + 1.0 + J_WIDTH
    rail = (j_top + 1.35, j_top + 2.35)

    # J joins the three CT top plates along a met4 spine, which turns in the gap
    # above the CF row and drops onto a tab of CF's bottom plate; a bridge from the
    # tab reaches CFO's top plate
    spine_x = c1["top"][0] + 0.5
    turn_y = row + MIM_GAP / 2
    tab_y = (cf["plate"][1] + cf["plate"][3]) / 2
    tab_x = cf["plate"][0] - 0.9
    kit.rect(cell, "met4", spine_x, turn_y - 0.5, spine_x + 2.0, j_top)
    kit.rect(cell, "met4", spine_x, turn_y - 0.5, tab_x + 0.5, turn_y + 0.5)
    kit.rect(cell, "met4", tab_x - 0.5, tab_y, tab_x + 0.5, turn_y + 0.5)
    kit.rect(cell, "met3", tab_x - 0.4, tab_y - 0.6, cf["plate"][0] + 0.5, tab_y + 0.6)
    kit.via_point(cell, "met3", "met4", tab_x, tab_y, rows=2)
    if cfo:
        kit.rect(cell, "met4", cfo["top"][2] - 0.6, tab_y - 0.4, tab_x, tab_y + 0.4)

    # CT SWITCHES
    c0_mid = (c0["plate"][1] + c0["plate"][3]) / 2
    switches = [("xsw0a", c0_mid + 6.0, CT0_BUS, c0["plate"]), ("xsw0b", c0_mid - 4.0, CT1_BUS, c0["plate"]),
                ("xsw2", (c2["plate"][1] + c2["plate"][3]) / 2, CT1_BUS, c2["plate"]),
                ("xsw1", (c1["plate"][1] + c1["plate"][3]) / 2, CT0_BUS, c1["plate"])]
    for name, y, bus, plate in switches:
        rings += ct_switch(cell, sizes[name], y, bus, plate, K_BUS)
        drawn.add(name)
    k_low = switches[-1][1] - 2.2

    # RT STRING
    ends = {}
    top = j_top - 2.4
    for name in ("rtb", "rts1", "rts2", "rtx", "rty"):
        size = sizes["x" + name]
        device = kit.res_high_po(size["w"], size["l"], viagl=100, viagr=100)
        terminals = kit.res_terminals(device)
        y = top - terminals["ring"][3]
        kit.place(cell, device, RT_X, y)
        ends[name] = [kit.transform(box, RT_X, y) for box in terminals["ends"]]
        rings += [kit.transform(box, RT_X, y) for box in terminals["ring_met1"]]
        top = y + terminals["ring"][1] - 0.8

    # k from the bus to the top of the base resistor
    k_pad = ends["rtb"][1]
    kit.rect(cell, "met3", K_BUS, k_low, K_BUS + BUS_WIDTH, k_pad[3])
    kit.via_stack(cell, "met1", "met3", k_pad[0], k_pad[1], k_pad[2], k_pad[3])
    kit.rect(cell, "met3", K_BUS, k_pad[1], k_pad[2], k_pad[3])

    # series links r1, r2, b and y across the ring edges
    r1 = (ends["rts1"][1][0], ends["rts1"][1][1], ends["rts1"][1][2], ends["rtb"][0][3])
    r2 = (ends["rts2"][1][0], ends["rts2"][1][1], ends["rts2"][1][2], ends["rts1"][0][3])
    b = (ends["rtx"][1][0], ends["rtx"][1][1], ends["rtx"][1][2], ends["rts2"][0][3])
    y_link = (ends["rty"][1][0], ends["rty"][1][1], ends["rty"][1][2], ends["rtx"][0][3])
    for link in (r1, r2, b, y_link):
        kit.rect(cell, "met1", *link)
    bottom_end = ends["rty"][0]
    kit.rect(cell, "met1", RT_X - 1.385, bottom_end[1], bottom_end[2], bottom_end[1] + 0.6)

    # RT switches: swr0 across rts1, swr1 across rts2
    for net, link, low_link, bus in (("rt0", r1, r2, RT0_BUS), ("rt1", r2, b, RT1_BUS)):
        size = sizes["xswr" + net[-1]]
        device = kit.nfet(size["w"], size["l"], 1, viagl=100, viagr=100)
        # swr1 sits lower, so that its top gate clears swr0's source coming down to r2
        y = (link[1] + link[3]) / 2 - (1.5 if net == "rt1" else 1.0)
        kit.place(cell, device, RT_SWITCH_X, y)
        terminals = moved(kit.mos_terminals(device), RT_SWITCH_X, y)
        rings += terminals["ring_met1"]
        left, right = terminals["strips"]

        # drain from the link above
        strip_vias(cell, left, y + 0.2, y + 1.9)
        kit.via_stack(cell, "met1", "met2", link[0], y + 0.2, link[2], y + 1.9)
        kit.rect(cell, "met2", link[0], y + 0.2, left[2], y + 1.9)

        # source to the link below
        strip_vias(cell, right, y - 1.9, y - 0.2)
        kit.via_stack(cell, "met1", "met2", low_link[0], low_link[3] - 1.7, low_link[2], low_link[3])
        kit.rect(cell, "met2", low_link[0], low_link[3] - 1.7, right[2] + 0.07, low_link[3])
        kit.rect(cell, "met2", right[0] - 0.07, low_link[3] - 1.7, right[2] + 0.07, y - 0.2)

        # top gate to its code bus; the bottom contact is grown to the met1 minimum area
        spare = terminals["gates_bottom"][0]
        kit.rect(cell, "met1", spare[0], spare[1] - 0.1, spare[2], spare[3])
        pad = terminals["gates_top"][0]
        cx, cy = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        kit.via_point(cell, "met1", "met2", cx, cy, long="x")
        kit.rect(cell, "met2", cx, cy - 0.13, bus + BUS_WIDTH, cy + 0.13)
        kit.via_stack(cell, "met2", "met3", bus, cy - 0.2, bus + BUS_WIDTH, cy + 0.2, long="x")
        kit.rect(cell, "met3", bus, cy - 0.2, bus + BUS_WIDTH, rail[1])
        kit.port(cell, net, "met3", bus, rail[0], bus + BUS_WIDTH, rail[1])

    # RTX AND RTY SWITCHES
    # One finger beside each resistor: the drain strip rises on met2 to the link
    # above, the source comes down on met2 to y (RTX's switch) or goes to the ring
    # (RTY's switch). The gates go west on met2 under K to the ct1 and ct0 buses;
    # RTX's switch sits just above C1's k route.
    def bottom_switch(name, y, upper, bus):
        size = sizes[name]
        device = kit.nfet(size["w"], size["l"], 1, viagl=100, viagr=100)
        kit.place(cell, device, RT_SWITCH_X, y)
        terminals = moved(kit.mos_terminals(device), RT_SWITCH_X, y)
        rings.extend(terminals["ring_met1"])
        drain, source = terminals["strips"]
        # lower part of the link above only, since the switch over it lands on its upper part
        landing = (upper[1], upper[1] + 1.7)
        strip_vias(cell, drain, drain[3] - 1.7, drain[3] - 0.2)
        kit.rect(cell, "met2", drain[0] - 0.07, min(drain[3] - 1.7, landing[0]), drain[2] + 0.07, max(drain[3] - 0.2, landing[1]))
        kit.via_stack(cell, "met1", "met2", upper[0], landing[0], upper[2], landing[1])
        kit.rect(cell, "met2", upper[0], landing[0], drain[2] + 0.07, landing[1])
        pad = terminals["gates_bottom"][0]
        cx, cy = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        kit.via_point(cell, "met1", "met2", cx, cy, long="x")
        kit.rect(cell, "met2", bus, cy - 0.13, cx, cy + 0.13)
        kit.via_stack(cell, "met2", "met3", bus, cy - 0.2, bus + BUS_WIDTH, cy + 0.2, long="x")
        spare = terminals["gates_top"][0]
        kit.rect(cell, "met1", spare[0], spare[1], spare[2], spare[3] + 0.1)
        return terminals, source, cy - 0.2

    pad = kit.mos_terminals(kit.nfet(sizes["xswx"]["w"], sizes["xswx"]["l"], 1, viagl=100, viagr=100))["gates_bottom"][0]
    x_terminals, x_source, ct1_low = bottom_switch("xswx", switches[-1][1] - 0.4 + 0.7 - (pad[1] + pad[3]) / 2, b, CT1_BUS)
    # RTY's switch under RTX's, its drain landing on the lower part of y and RTX's
    # source on the upper part
    y_top = min(x_terminals["ring"][1], y_link[3] - 1.9) - 0.5
    probe = kit.mos_terminals(kit.nfet(sizes["xswy"]["w"], sizes["xswy"]["l"], 1, viagl=100, viagr=100))
    y_terminals, y_source, ct0_low = bottom_switch("xswy", y_top - probe["ring"][3] - 0.2, y_link, CT0_BUS)
    drawn |= {"xswx", "xswy"}

    # RTX's source to the upper part of y, down the east side of the ring, since the
    # gate route leaves under the device
    upper = (y_link[3] - 1.7, y_link[3])
    riser = x_terminals["ring"][2] + 0.2
    strip_vias(cell, x_source, x_source[1] + 0.2, x_source[1] + 1.9)
    kit.rect(cell, "met2", x_source[0] - 0.07, x_source[1] + 0.2, riser + 0.4, x_source[1] + 1.9)
    kit.rect(cell, "met2", riser, upper[0], riser + 0.4, x_source[1] + 1.9)
    kit.via_stack(cell, "met1", "met2", y_link[0], upper[0], y_link[2], upper[1])
    kit.rect(cell, "met2", y_link[0], upper[0], riser + 0.4, upper[1])

    # RTY's source to the ring
    ring = max(y_terminals["ring_met1"], key=lambda bar: bar[2])
    kit.rect(cell, "met1", y_source[0], y_source[1] + 0.2, ring[2], y_source[1] + 1.9)

    # FEEDBACK RESISTORS
    # RF1 and RF2 are alike, drawn side by side in one guard ring
    size = sizes["xrf1"]
    assert sizes["xrf2"] == size
    rf = kit.res_high_po(size["w"], size["l"], nx=2, viagl=100, viagr=100)
    terminals = kit.res_terminals(rf)
    # Top ends at the J route, unless that would bring the bottom ends above the
    # CF row, under which the in route passes
    rf_y = min(j_top - terminals["ends"][3][3], cf["plate"][1] - 2.5 - terminals["ends"][0][1])
    kit.place(cell, rf, RF_X, rf_y)
    in_pad, out_pad, j_left, j_right = (kit.transform(box, RF_X, rf_y) for box in terminals["ends"])
    rings += [kit.transform(box, RF_X, rf_y) for box in terminals["ring_met1"]]

    # J: both top ends, up to met4 and west to the spine
    kit.rect(cell, "met1", j_left[0], j_left[1], j_right[2], j_right[3])
    kit.via_stack(cell, "met1", "met4", j_left[0], j_left[1], j_right[2], j_right[3])
    kit.rect(cell, "met4", j_left[0], j_left[1], j_right[2], j_top)
    kit.rect(cell, "met4", spine_x, j_top - J_WIDTH, j_right[2], j_top)

    # CODE BUSES
    for net, bus in (("ct0", CT0_BUS), ("ct1", CT1_BUS)):
        low = min(switches[-1][1] - 3.0, ct0_low if net == "ct0" else ct1_low)
        kit.rect(cell, "met3", bus, low, bus + BUS_WIDTH, rail[1])
        kit.port(cell, net, "met3", bus, rail[0], bus + BUS_WIDTH, rail[1])

    # IN AND OUT
    # in runs west on met2 under the CF row, clear of the plates' 1.2 um met3
    # spacing, to CF's top plate; out drops below the pads first and runs west to the
    # bottom plates on out, so the two routes cross only on different metals
    port_bottom = in_pad[1] - PORT_DROP
    in_y, out_y = in_pad[1] + 0.6, port_bottom + 0.7
    assert in_y + 0.3 <= cf["plate"][1] - 1.3
    for net, pad in (("in", in_pad), ("out", out_pad)):
        kit.via_stack(cell, "met1", "met3", pad[0], pad[1], pad[2], pad[3])
        kit.rect(cell, "met3", pad[0], port_bottom, pad[2], pad[3])
        kit.port(cell, net, "met3", pad[0], port_bottom, pad[2], port_bottom + 1.0)

    in_x0, in_x1 = cf["top"][0], min(cf["top"][2], cf["top"][0] + 1.2)
    kit.rect(cell, "met2", in_x0, in_y - 0.3, in_pad[2], in_y + 0.3)
    kit.rect(cell, "met4", in_x0, in_y - 0.3, in_x1, cf["top"][3])
    kit.via_stack(cell, "met2", "met4", in_x0, in_y - 0.3, in_x1, in_y + 0.3)

    kit.via_stack(cell, "met2", "met3", out_pad[0], out_y - 0.3, out_pad[2], out_y + 0.3)
    out_west = out_pad[0]
    if cfo:
        out_west = cfo["plate"][2] - 1.2
        kit.via_stack(cell, "met2", "met3", out_west, out_y - 0.3, cfo["plate"][2], out_y + 0.3)
        kit.rect(cell, "met3", out_west, out_y - 0.3, cfo["plate"][2], cfo["plate"][1] + 1.0)

    # CODE 0 LEAD
    # A column left of the MIMs: the PMOS pull-ups at the bottom, the series switches
    # over their right end, then CLB and CLA. CLA's top plate comes down a met4 lane
    # on the far side of CLB.
    avss_x = None
    if "xcla" in sizes:
        assert sizes["xswla"] == sizes["xswlb"] and sizes["xrla"] == sizes["xrlb"]
        size = sizes["xrla"]
        pull = kit.pfet(size["w"], size["l"], 1, m=2, viagl=100, viagr=100)
        size = sizes["xswla"]
        pair = kit.pfet(size["w"], size["l"], 1, m=2, viagl=100, viagr=100)
        (px0, py0), (px1, py1) = pull.bounding_box()
        (sx0, sy0), (sx1, sy1) = pair.bounding_box()
        pull_x, pull_y = LEAD_RIGHT - 0.5 - px1, -py0
        pair_x, pair_y = LEAD_RIGHT - 0.9 - sx1, pull_y + py1 + 0.5 - sy0
        kit.place(cell, pull, pull_x, pull_y)
        kit.place(cell, pair, pair_x, pair_y)
        kit.rect(cell, kit.NWELL, pair_x + sx0, pull_y + py1 - 0.2, pair_x + sx1, pair_y + sy0 + 0.2)
        (pull_b, pull_a), pull_gates, pull_bar = stacked_terminals(pull, pull_x, pull_y)
        (switch_b, switch_a), switch_gates, switch_bar = stacked_terminals(pair, pair_x, pair_y)

        lead = {}
        bottom = pair_y + sy1 + LEAD_GAP
        for name in ("xclb", "xcla"):
            device = mim(sizes, name)
            terminals = kit.mim_terminals(device)
            x, y = LEAD_RIGHT - terminals["plate"][2], bottom - terminals["plate"][1]
            kit.place(cell, device, x, y)
            lead[name] = {key: kit.transform(box, x, y) for key, box in terminals.items()}
            bottom = y + terminals["plate"][3] + LEAD_GAP
        clb, cla = lead["xclb"], lead["xcla"]
        centre_x = lambda box: (box[0] + box[2]) / 2
        centre_y = lambda box: (box[1] + box[3]) / 2

        # pull-ups: sources to the ring, both gates to avss
        for device in (pull_a, pull_b):
            source = device[0]
            kit.rect(cell, "met1", pull_bar[0], source[1], source[2], source[3])
        inner = (pull_gates[1][0], pull_gates[1][1], pull_gates[2][2], pull_gates[2][3])
        kit.rect(cell, "met1", *inner)
        avss_x = pull_x + px0 - 1.0
        gate_tie = kit.via_point(cell, "met1", "met2", inner[0] + 0.6, centre_y(inner), long="x")
        kit.rect(cell, "met2", avss_x - 0.15, gate_tie[1], gate_tie[2], gate_tie[3])
        kit.rect(cell, "met2", avss_x - 0.15, gate_tie[1], avss_x + 0.15, rail[1])
        kit.via_stack(cell, "met1", "met2", avss_x - 0.15, rail[0], avss_x + 0.15, rail[1])

        # The switches' inner gate contacts face each other on different codes, so each
        # is widened on its own to the met1 minimum area.
        for gate in switch_gates[1:3]:
            kit.rect(cell, "met1", gate[0] - 0.06, gate[1], gate[2] + 0.06, gate[3])

        # plm: the switches' right strips
        strip_vias(cell, switch_a[1], switch_a[1][1] + 0.2, switch_a[1][3] - 0.2)
        strip_vias(cell, switch_b[1], switch_b[1][1] + 0.2, switch_b[1][3] - 0.2)
        kit.rect(cell, "met2", switch_b[1][0] - 0.02, switch_b[1][1] + 0.2, switch_b[1][2] + 0.02, switch_a[1][3] - 0.2)

        # plb on met2: lower switch, lower pull-up drain, and a drop from CLB's top plate
        drop_x = switch_b[0][0] - 1.8
        link_y = centre_y(switch_b[0])
        strip_vias(cell, switch_b[0], link_y - 0.5, link_y + 0.5)
        drain = pull_b[1]
        kit.via_point(cell, "met1", "met2", centre_x(drain), centre_y(drain))
        kit.wire(cell, "met2", [(centre_x(switch_b[0]), link_y), (drop_x, link_y), (drop_x, centre_y(drain)),
                                (centre_x(drain), centre_y(drain))], 0.26)
        kit.via_point(cell, "met2", "met4", drop_x, link_y)
        kit.rect(cell, "met4", drop_x - 0.25, link_y, drop_x + 0.25, clb["top"][1] + 0.5)

        # pla on met3: upper switch, upper pull-up drain, and CLA's lane
        pla_x = switch_a[0][0] - 0.9
        link_y = centre_y(switch_a[0])
        kit.via_point(cell, "met1", "met3", centre_x(switch_a[0]), link_y)
        drain = pull_a[1]
        kit.via_point(cell, "met1", "met3", centre_x(drain), centre_y(drain))
        kit.wire(cell, "met3", [(centre_x(switch_a[0]), link_y), (pla_x, link_y), (pla_x, centre_y(drain)),
                                (centre_x(drain), centre_y(drain))], 0.3)
        lane_x = cla["plate"][0] - 1.2
        kit.via_point(cell, "met3", "met4", pla_x, centre_y(drain))
        kit.wire(cell, "met4", [(pla_x, centre_y(drain)), (lane_x, centre_y(drain)), (lane_x, centre_y(cla["top"]))], 0.5)
        kit.rect(cell, "met4", lane_x - 0.25, centre_y(cla["top"]) - 1.0, cla["top"][0] + 1.0, centre_y(cla["top"]) + 1.0)

        # switch gates from the code buses along the bottom, between the in and out routes
        for net, bus, lane, gate, y in (("ct0", CT0_BUS, LEAD_RIGHT + 0.4, switch_gates[-1], in_pad[1] - 1.0),
                                        ("ct1", CT1_BUS, LEAD_RIGHT - 0.3, switch_gates[0], in_pad[1] - 2.0)):
            kit.rect(cell, "met3", bus, y - 0.2, bus + BUS_WIDTH, switches[-1][1] - 3.0)
            kit.via_stack(cell, "met2", "met3", bus, y - 0.2, bus + BUS_WIDTH, y + 0.2, long="x")
            kit.via_point(cell, "met1", "met2", centre_x(gate), centre_y(gate), long="x")
            kit.wire(cell, "met2", [(bus + BUS_WIDTH, y), (lane, y), (lane, centre_y(gate)),
                                    (centre_x(gate), centre_y(gate))], 0.3)

        # J to CLA's bottom plate: up past CLA, then east to the spine through the gap
        # between C2 and C0, clear of their bottom plates
        strip = cla["bottom"]
        gap_y = (c2["plate"][3] + c0["plate"][1]) / 2
        assert strip[3] < gap_y
        kit.rect(cell, "met4", strip[0], strip[1], strip[2], gap_y + 0.4)
        kit.rect(cell, "met4", strip[0], gap_y - 0.4, spine_x + 1.0, gap_y + 0.4)

        # out to CLB's bottom plate, down a met3 riser to the out route
        riser = (LEAD_RIGHT - 0.2, LEAD_RIGHT + 1.2)
        kit.rect(cell, "met3", riser[0], out_y - 0.3, riser[1], clb["plate"][1] + 1.5)
        kit.via_stack(cell, "met2", "met3", riser[0], out_y - 0.3, riser[1], out_y + 0.3)
        out_west = riser[0]
        drawn |= {"xcla", "xclb", "xswla", "xswlb", "xrla", "xrlb"}

        # avdd: a met1 band between the two rings joins their left bars; the pull-up
        # ring's bar carries the port
        band = (pull_y + py1 - 0.05, pull_y + py1 + 0.35)
        kit.rect(cell, "met1", pull_bar[0], band[0], switch_bar[2], band[1])
        kit.rect(cell, "met1", switch_bar[0], band[0], switch_bar[2], switch_bar[3])
        kit.rect(cell, "met1", pull_bar[0], port_bottom, pull_bar[2], band[1])
        kit.port(cell, "avdd", "met1", pull_bar[0], port_bottom, pull_bar[2], port_bottom + 1.0)

    kit.rect(cell, "met2", out_west, out_y - 0.3, out_pad[2], out_y + 0.3)

    # AVSS
    # Guard-ring bars joined up each column to one rail at the J end
    columns = {}
    for bar in rings:
        key = round(bar[0], 2)
        low, high = columns.get(key, (bar[1], bar[3]))
        columns[key] = (min(low, bar[1]), max(high, bar[3]))
    for x0, (low, high) in columns.items():
        kit.rect(cell, "met1", x0, low, x0 + 0.23, rail[1])
    left_edge = min(columns) if avss_x is None else avss_x - 0.15
    kit.rect(cell, "met1", left_edge, rail[0], max(columns) + 0.23, rail[1])
    kit.port(cell, "avss", "met1", min(columns), rail[0], min(columns) + 1.0, rail[1])

    # The schematic may hold parts that this script does not draw yet; LVS fails on
    # them, and the list says why.
    drawn |= {"xrf1", "xrf2", "xrtb", "xrts1", "xrts2", "xrtx", "xrty", "xswr0", "xswr1"}
    missing = sorted(set(sizes) - drawn)
    if missing:
        print("iritia_tnet: not drawn: " + " ".join(missing), file=sys.stderr)
    return cell


if __name__ == "__main__":
    kit.write(tnet_cell(), sys.argv[1])
