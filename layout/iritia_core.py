import sys

import gdstk

from layout import kit
from layout.cmfb import cmfb_cell
from layout.ota import ota_cell
from layout.tnet import tnet_cell

# FLOORPLAN
# The CMFB sits under the OTA on the centre line, the T-networks either side,
# turned so that their in and out ports face the OTA's gates and their code
# ports and avss rail run along the bottom edge.
GAP = 2.0                 # CMFB top to OTA bottom
CHANNEL = 5.5             # T-network to CMFB, for the straps and output routes
STRAP = 1.0               # avss and avdd straps on met3
ROUTE = 0.6               # output and bias routes on met4
CODE_PITCH = 1.0
CODES = ("ct0", "ct1", "rt0", "rt1")


def bare(cell):
    """The block without its port labels and pin shapes, so that the core's own labels name every net."""
    cell.remove(*cell.labels)
    cell.filter([kit.PIN[layer] for layer in kit.PIN], remove=True)
    return cell


def pins(cell):
    """Pin rectangles of a block by name, from its pin shapes under each label."""
    found = {}
    for label in cell.labels:
        layer = next(name for name, spec in kit.LABEL.items() if spec == (label.layer, label.texttype))
        pin = kit.PIN[layer]
        for polygon in cell.get_polygons(layer=pin[0], datatype=pin[1], depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                found[label.text] = (layer, (x0, y0, x1, y1))
    return found


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def iritia_core():
    cell = gdstk.Cell("iritia_core")
    ota, cmfb, tnet = ota_cell(), cmfb_cell(), tnet_cell()
    ota_pins, cmfb_pins, tnet_pins = pins(ota), pins(cmfb), pins(tnet)
    for block in (ota, cmfb, tnet):
        bare(block)

    # PLACEMENT
    (cmfb_x0, cmfb_y0), (cmfb_x1, cmfb_y1) = cmfb.bounding_box()
    (ota_x0, ota_y0), (ota_x1, ota_y1) = ota.bounding_box()
    (_, _), (tnet_right, _) = tnet.bounding_box()
    cmfb_half = (cmfb_x1 - cmfb_x0) / 2

    cmfb_x, cmfb_y = -(cmfb_x0 + cmfb_x1) / 2, -cmfb_y0
    ota_x, ota_y = -(ota_x0 + ota_x1) / 2, cmfb_y1 - cmfb_y0 + GAP - ota_y0
    tnet_x = -cmfb_half - CHANNEL - tnet_right
    tnet_y = tnet_pins["avss"][1][3]
    kit.place(cell, cmfb, cmfb_x, cmfb_y)
    kit.place(cell, ota, ota_x, ota_y)
    kit.place(cell, tnet, tnet_x, tnet_y, mirror=True)
    kit.place(cell, tnet, -tnet_x, tnet_y, rotation=180)

    def at(block_pins, name, x, y, rotation=0, mirror=False):
        return kit.transform(block_pins[name][1], x, y, rotation, mirror)

    ota_pin = {name: at(ota_pins, name, ota_x, ota_y) for name in ota_pins}
    cmfb_pin = {name: at(cmfb_pins, name, cmfb_x, cmfb_y) for name in cmfb_pins}
    tnet_p = {name: at(tnet_pins, name, tnet_x, tnet_y, mirror=True) for name in tnet_pins}
    tnet_n = {name: at(tnet_pins, name, -tnet_x, tnet_y, rotation=180) for name in tnet_pins}
    left_channel = -cmfb_half - CHANNEL / 2
    right_channel = cmfb_half + CHANNEL / 2

    # The routes below rely on where the blocks keep their pins, and run on met4
    # over the OTA and the CMFB.
    ota_bottom, cmfb_bottom = ota_y + ota_y0, cmfb_y + cmfb_y0
    assert all(cmfb_pin[name][1] == cmfb_bottom for name in ("outn", "outp", "cmc", "vbn", "avss"))
    assert cmfb_pin["outn"][0] < cmfb_pin["cmc"][0] < cmfb_pin["outp"][0] < cmfb_pin["vbn"][0] < ota_pin["vbn"][0]
    assert ota_pin["outn"][0] == ota_x + ota_x0 and ota_pin["outp"][2] == ota_x + ota_x1
    assert ota_pin["vbn"][1] == ota_bottom and ota_pin["avss"][1] == ota_bottom
    assert not ota.get_polygons(layer=kit.MET4[0], datatype=kit.MET4[1])
    assert not cmfb.get_polygons(layer=kit.MET4[0], datatype=kit.MET4[1])

    # AVSS
    # One rail along the bottom joins both T-network rails and the CMFB's; a strap in
    # the left channel brings it up to the OTA's rail.
    rail_low, rail_high = tnet_p["avss"][1], tnet_p["avss"][3]
    rail_left, rail_right = tnet_p["avss"][0], tnet_n["avss"][2]
    kit.rect(cell, "met1", rail_left, rail_low, rail_right, rail_high)
    kit.rect(cell, "met2", rail_left, rail_low, rail_right, rail_high)
    for x0, x1 in ((tnet_p["avss"][0], -cmfb_half - 0.5), (cmfb_half + 0.5, tnet_n["avss"][2])):
        kit.via_stack(cell, "met1", "met2", x0 + 0.5, rail_low, x1, rail_high, long="x")

    ota_rail = ota_pin["avss"]
    strap = (left_channel - STRAP / 2, left_channel + STRAP / 2)
    kit.rect(cell, "met3", strap[0], rail_low, strap[1], ota_rail[3])
    kit.via_stack(cell, "met2", "met3", strap[0], rail_low, strap[1], rail_high)
    kit.rect(cell, "met2", strap[0], ota_rail[1], ota_rail[0], ota_rail[3])
    kit.via_stack(cell, "met2", "met3", strap[0], ota_rail[1], strap[1], ota_rail[3])
    kit.port(cell, "avss", "met2", rail_left, rail_low, rail_left + 2.0, rail_high)

    # AVDD
    # The CMFB's rail along its top and the OTA's along its top, joined by a strap
    # in the right channel
    cmfb_rail, ota_top = cmfb_pin["avdd"], ota_pin["avdd"]
    strap = (right_channel - STRAP / 2, right_channel + STRAP / 2)
    kit.rect(cell, "met2", cmfb_rail[2], cmfb_rail[1], strap[1], cmfb_rail[3])
    kit.rect(cell, "met2", ota_top[2], ota_top[1], strap[1], ota_top[3])
    kit.rect(cell, "met3", strap[0], cmfb_rail[1], strap[1], ota_top[3])
    for rail in (cmfb_rail, ota_top):
        kit.via_stack(cell, "met2", "met3", strap[0], rail[1], strap[1], rail[3])
    kit.port(cell, "avdd", "met2", ota_top[0], ota_top[1], ota_top[0] + 2.0, ota_top[3])

    # The OTA's rail carried out both ways along the top edge and down to the
    # T-networks' avdd ports, which face it
    for port in (tnet_p["avdd"], tnet_n["avdd"]):
        x = (port[0] + port[2]) / 2
        kit.rect(cell, "met2", min(x - 0.25, ota_top[0]), ota_top[1], max(x + 0.25, ota_top[2]), ota_top[3])
        kit.rect(cell, "met2", x - 0.25, port[1], x + 0.25, ota_top[3])
        kit.via_stack(cell, "met1", "met2", port[0], port[1], port[2], port[3])

    # OUTPUTS
    # From the CMFB's pin up over the CMFB, out to the channel, into the OTA's output
    # pin, and on up to the T-network's out port.
    turn_y = ota_y + 2.5
    half = ROUTE / 2
    for net, tnet_ports, side in (("outn", tnet_p, -1), ("outp", tnet_n, 1)):
        riser_x = side * (cmfb_half + CHANNEL - 1.2)
        start = centre(cmfb_pin[net])
        amplifier = centre(ota_pin[net])
        port = tnet_ports["out"]
        top_y = port[3] - 0.5
        kit.via_point(cell, "met3", "met4", start[0], start[1])
        kit.via_point(cell, "met3", "met4", amplifier[0], amplifier[1])
        kit.via_point(cell, "met3", "met4", (port[0] + port[2]) / 2, top_y)
        kit.wire(cell, "met4", [start, (start[0], turn_y), (riser_x, turn_y), (riser_x, top_y),
                                ((port[0] + port[2]) / 2, top_y)], ROUTE)
        kit.wire(cell, "met4", [(riser_x, amplifier[1]), amplifier], ROUTE)
        kit.port(cell, net, "met4", riser_x - half, turn_y + 2.0, riser_x + half, turn_y + 4.0)

    # VBN
    start = centre(cmfb_pin["vbn"])
    amplifier = centre(ota_pin["vbn"])
    kit.via_point(cell, "met3", "met4", start[0], start[1])
    kit.via_point(cell, "met3", "met4", amplifier[0], amplifier[1])
    kit.wire(cell, "met4", [start, (start[0], turn_y - 1.0), (amplifier[0], turn_y - 1.0), amplifier], ROUTE - 0.2)
    kit.port(cell, "vbn", "met3", *ota_pin["vbn"])

    # CODES
    # One met4 line per code under the bottom rail, from one T-network to the other
    for k, net in enumerate(CODES):
        y = rail_low - 1.0 - k * CODE_PITCH
        left, right = tnet_p[net], tnet_n[net]
        for port in (left, right):
            x = (port[0] + port[2]) / 2
            kit.rect(cell, "met3", port[0], y - 0.3, port[2], port[3])
            kit.via_point(cell, "met3", "met4", x, y)
        kit.rect(cell, "met4", (left[0] + left[2]) / 2 - 0.25, y - 0.25, (right[0] + right[2]) / 2 + 0.25, y + 0.25)
        kit.port(cell, net, "met4", (left[0] + left[2]) / 2 - 0.25, y - 0.25, (left[0] + left[2]) / 2 + 1.0, y + 0.25)

    # PORTS IN PLACE
    kit.port(cell, "inp", "met3", *tnet_p["in"])
    kit.port(cell, "inn", "met3", *tnet_n["in"])
    kit.port(cell, "gp", ota_pins["inp"][0], *ota_pin["inp"])
    kit.port(cell, "gn", ota_pins["inn"][0], *ota_pin["inn"])
    kit.port(cell, "cmo", "met3", *cmfb_pin["cmc"])
    kit.port(cell, "bias_on", "met3", *cmfb_pin["bias_on"])
    for name in ("cmc", "vbp", "vcp", "vcn"):
        kit.port(cell, name, ota_pins[name][0], *ota_pin[name])
    return cell


if __name__ == "__main__":
    kit.write(iritia_core(), sys.argv[1])
