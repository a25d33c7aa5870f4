import sys

import gdstk

from layout import kit
from layout.rows import COLUMN, COLUMN_PITCH, RAIL, RING_REACH, ROW_GAP, FingerRow, ResistorChain, column, rail, reach

# SIZES
SENSE_W, SENSE_L = 5, 0.25
TAIL_W, TAIL_L = 6, 1
LOAD_W, LOAD_L = 1.4, 1
SWITCH_W, SWITCH_L = 1, 0.15
DIVIDER_W = 0.35
DIVIDER_SEGMENT = 36             # one unit length for both halves, so their ratio holds
UPPER_L, LOWER_L = 792, 1008


def cmfb_cell():
    cell = gdstk.Cell("iritia_cmfb")

    # DEVICES
    # One row holds both sense pairs, mirrored about its centre: outn's pair left, outp's right.
    load = FingerRow("p", LOAD_W, LOAD_L, ["sense", "avdd", "cmc"], ["sense", "cmc"], "avdd",
                     [["sense", "cmc"]])
    sense = FingerRow("n", SENSE_W, SENSE_L,
                      ["sense", "sense", "tailb", "cmc", "taila", "sense", "sense"],
                      ["sense", "outn", "vcm", "vcm", "outp", "sense"], "avss",
                      [["sense"], ["cmc"], ["tailb", "taila"]], top=["outn", "vcm"], bottom=["vcm", "outp"])
    tail = FingerRow("n", TAIL_W, TAIL_L, ["tailb", "avss", "taila"], ["vbn", "vbn"], "avss",
                     [["tailb", "taila"]], top=["vbn"])
    switch = FingerRow("n", SWITCH_W, SWITCH_L, ["vcmb", "avss"], ["bias_on"], "avss", [["vcmb"]], top=["bias_on"],
                       top_contacts=True)
    # An even count brings both ends of each half to its top.
    halves = []
    for length in (UPPER_L, LOWER_L):
        count = round(length / DIVIDER_SEGMENT)
        assert count % 2 == 0 and abs(count * DIVIDER_SEGMENT - length) < 1e-6
        halves.append(ResistorChain(DIVIDER_W, DIVIDER_SEGMENT, count))
    upper_half, lower_half = halves

    # FLOORPLAN
    # Divider halves left and right of the transistors. Inner met3 columns carry sense
    # over tailb (left) and cmc over taila (right).
    rows_width = max(row.width for row in (load, sense, tail))
    left_columns = upper_half.box[2] - upper_half.box[0] + 0.8 + COLUMN_PITCH * 0.5
    x_outn, x_vcm, x_sense = (left_columns + k * COLUMN_PITCH for k in range(3))
    strap_left = x_sense + 0.6
    rows_left = strap_left + 1.0
    rows_centre = rows_left + rows_width / 2
    rows_right = rows_left + rows_width
    x_common, x_cmc, x_outp, x_vbn = (rows_right + 1.0 + k * COLUMN_PITCH for k in range(4))
    divider_right_x = x_vbn + 0.8 + COLUMN_PITCH * 0.5 - lower_half.box[0]
    # The divider's switch sits right of the lower half, on the bottom rail, with
    # the vcmb riser and the bias_on column beside it.
    x_vcmb = divider_right_x + lower_half.box[2] + 0.8
    switch_x = x_vcmb + 0.8 - switch.box[0]
    x_bias_on = switch_x + switch.box[2] + 0.8 + COLUMN / 2
    width = x_bias_on + COLUMN / 2 + 0.8

    assert upper_half.box[1] == lower_half.box[1] and upper_half.box[3] == lower_half.box[3]
    divider_y = RAIL - 0.4 - upper_half.box[1]
    height = divider_y + upper_half.box[3] + 0.8 + RAIL
    tail_y = RAIL + 0.6 - tail.lower
    sense_y = tail_y + tail.upper + ROW_GAP - sense.lower
    load_y = sense_y + sense.upper + ROW_GAP - load.lower

    # DIVIDER
    # avdd enters at the outer end of the upper half, vcm joins the inner ends, and
    # the outer end of the lower half ties to its own ring.
    upper = upper_half.draw(cell, -upper_half.box[0], divider_y)
    lower = lower_half.draw(cell, divider_right_x, divider_y)
    vcm_y = (upper["end"][1] + upper["end"][3]) / 2
    assert load_y + load.upper + 0.5 < vcm_y - 0.2
    start = upper["start"]
    kit.via_point(cell, "met1", "met2", (start[0] + start[2]) / 2, vcm_y)
    kit.rect(cell, "met2", (start[0] + start[2]) / 2 - 0.16, vcm_y - 0.16, (start[0] + start[2]) / 2 + 0.16,
             height - RAIL / 2)
    for head in (upper["end"], lower["start"]):
        kit.via_point(cell, "met1", "met2", (head[0] + head[2]) / 2, vcm_y)
    kit.rect(cell, "met2", upper["end"][0] - 0.03, vcm_y - 0.2, lower["start"][2] + 0.03, vcm_y + 0.2)
    end = lower["end"]
    end_x, end_y = (end[0] + end[2]) / 2, (end[1] + end[3]) / 2
    kit.via_point(cell, "met1", "met2", end_x, end_y)
    kit.rect(cell, "met2", end_x - 0.16, end_y - 0.2, x_vcmb + 0.2, end_y + 0.2)

    # ROWS
    load_routes = load.draw(cell, rows_centre, load_y)
    sense_routes = sense.draw(cell, rows_centre, sense_y)
    tail_routes = tail.draw(cell, rows_centre, tail_y)
    switch_y = RAIL + 0.6 - switch.lower
    switch_routes = switch.draw(cell, switch_x, switch_y)

    # SUPPLIES
    rail(cell, 0, width, 0, RAIL)
    rail(cell, 0, width, height - RAIL, height)
    strap = (strap_left, strap_left + 0.5)
    for routes, top in ((load_routes, height - RAIL / 2), (sense_routes, RAIL / 2), (tail_routes, RAIL / 2)):
        ring = routes["ring"]
        middle = (ring[1] + ring[3]) / 2
        kit.rect(cell, "met1", strap[0], middle - 0.25, ring[0] + RING_REACH, middle + 0.25)
        kit.rect(cell, "met1", strap[0], min(middle, top), strap[1], max(middle, top))
    ring = switch_routes["ring"]
    kit.rect(cell, "met1", ring[0] + 0.2, RAIL / 2, ring[0] + 0.7, ring[1] + RING_REACH)

    # DIVIDER SWITCH
    band = switch_routes["bands"]["vcmb"]
    kit.rect(cell, "met2", x_vcmb - 0.2, (band[1] + band[3]) / 2 - 0.2, band[0] + 0.1, (band[1] + band[3]) / 2 + 0.2)
    kit.rect(cell, "met2", x_vcmb - 0.2, (band[1] + band[3]) / 2 - 0.2, x_vcmb + 0.2, end_y + 0.2)

    # SIGNALS
    for net, x, rows in (("sense", x_sense, (load_routes, sense_routes)), ("tailb", x_sense, (sense_routes, tail_routes)),
                         ("cmc", x_common, (load_routes, sense_routes)), ("taila", x_common, (sense_routes, tail_routes))):
        ys = [reach(cell, routes["bands"][net], x) for routes in rows]
        column(cell, x, min(ys), max(ys))

    ys = [reach(cell, sense_routes["tracks"][("vcm", side)], x_vcm) for side in ("top", "bottom")]
    kit.via_point(cell, "met2", "met3", x_vcm, vcm_y)
    column(cell, x_vcm, min(ys), vcm_y)

    # PORTS
    pins = {"outn": (x_outn, sense_routes["tracks"][("outn", "top")]),
            "outp": (x_outp, sense_routes["tracks"][("outp", "bottom")]),
            "cmc": (x_cmc, sense_routes["bands"]["cmc"]), "vbn": (x_vbn, tail_routes["tracks"][("vbn", "top")])}
    for name, (x, box) in pins.items():
        y = reach(cell, box, x)
        column(cell, x, COLUMN / 2, y)
        kit.port(cell, name, "met3", x - COLUMN / 2, 0, x + COLUMN / 2, RAIL)
    y = reach(cell, switch_routes["tracks"][("bias_on", "top")], x_bias_on)
    column(cell, x_bias_on, COLUMN / 2, y)
    kit.port(cell, "bias_on", "met3", x_bias_on - COLUMN / 2, 0, x_bias_on + COLUMN / 2, RAIL)
    kit.port(cell, "avdd", "met2", 0, height - RAIL, width, height)
    kit.port(cell, "avss", "met2", 0, 0, width, RAIL)
    return cell


if __name__ == "__main__":
    kit.write(cmfb_cell(), sys.argv[1])
