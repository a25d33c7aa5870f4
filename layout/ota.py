import sys

import gdstk

from layout import kit
from layout.rows import COLUMN, COLUMN_PITCH, RAIL, RING_REACH, ROW_GAP, TRACK, WELL_GAP, FingerRow, ResistorChain, column, fingers, rail, reach

# SIZES
PAIR_W, PAIR_L, PAIR_NF = 200, 0.25, 20                    # each side
TAIL_W, TAIL_L, TAIL_NF = 492, 1, 41
SOURCE_W, SOURCE_L, SOURCE_UNITS, SHARE_UNITS = 1.4, 1, 24, 4   # units each side
CASCODE_W, CASCODE_L, CASCODE_NF, CASCODE_UNITS = 12, 0.15, 5, 3
SINK_W, SINK_L, SINK_UNITS = 1.6, 8, 5
ROUT_W, ROUT_L, ROUT_SEGMENTS = 0.35, 120, 5
FILTER_W, FILTER_L, FILTER_NF = 180, 4, 18            # two rows



# OTA
def source_rows():
    """Folding sources and common-mode share units in two rows of drain pairs."""
    units = (SOURCE_UNITS + SHARE_UNITS) // 2
    shares = SHARE_UNITS // 2
    rows = []
    for count, share in (((units + 1) // 2, (shares + 1) // 2), (units // 2, shares // 2)):
        places = {round((k + 0.5) * count / share - 0.5) for k in range(share)} if share else set()
        gates = ["cmc" if i in places else "vbp" for i in range(count)]
        left = [("foldn", gate) for gate in gates]
        right = [("foldp", gate) for gate in reversed(gates)]
        strips, row_gates = fingers([None, *left, None, *right, None], "avdd", "avdd")
        rows.append(FingerRow("p", SOURCE_W, SOURCE_L, strips, row_gates, "avdd", [["foldn", "foldp"]],
                              top=["vbp", "cmc"]))
    return rows


def filter_rows():
    """The vbp filter capacitor in two rows as wide as the sources, every strip on avdd."""
    count = FILTER_NF // 2
    strips = ["avdd"] * (count + 1)
    return [FingerRow("p", FILTER_W / FILTER_NF, FILTER_L, strips, ["vbp"] * count, "avdd", [["avdd"]], top=["vbp"])
            for _ in range(2)]


def cascode_rows():
    count = CASCODE_NF * CASCODE_UNITS
    rows = []
    for fold, out, order in (("foldn", "outn", 1), ("foldp", "outp", -1)):
        strips = [fold if k % 2 == 0 else out for k in range(count + 1)][::order]
        rows.append(FingerRow("p", CASCODE_W / CASCODE_NF, CASCODE_L, strips, ["vcp"] * count, "avdd",
                              [[fold], [out]], top=["vcp"], bottom=["vcp"]))
    return rows


def pair_row():
    """Both input devices interleaved ABBA in drain pairs, one dummy at each end."""
    pattern = [("foldn", "inp") if "ABBA"[i % 4] == "A" else ("foldp", "inn") for i in range(PAIR_NF)]
    assert pattern.count(("foldn", "inp")) == PAIR_NF // 2
    strips, gates = fingers([None, *pattern, None], "tail", "tail")
    return FingerRow("n", PAIR_W / PAIR_NF, PAIR_L, strips, gates, "avss", [["foldn"], ["foldp"], ["tail"]],
                     top=["inp", "inn"], bottom=["inp", "inn"])


def tail_rows():
    """Two rows of drain pairs. An odd finger count ends the second row on a lone tail strip."""
    first = 2 * (TAIL_NF // 4)
    rows = []
    for count in (first, TAIL_NF - first):
        strips, gates = fingers([("tail", "vbn")] * (count // 2), "avss", "avss")
        if count % 2:
            strips.append("tail")
            gates.append("vbn")
        rows.append(FingerRow("n", TAIL_W / TAIL_NF, TAIL_L, strips, gates, "avss", [["tail"]], top=["vbn"]))
    return rows


def sink_rows():
    rows, left = [], SINK_UNITS
    while left:
        count = 2 if left >= 2 else 1
        if count == 2:
            strips, gates = fingers([("outn", "vcn"), ("outp", "vcn")], "avss", "avss")
        else:
            strips, gates = ["outn", "avss", "outp"], ["vcn", "vcn"]
        rows.append(FingerRow("n", SINK_W, SINK_L, strips, gates, "avss", [["outn", "outp"]], top=["vcn"]))
        left -= count
    return rows


def ota_cell():
    cell = gdstk.Cell("iritia_ota")

    # DEVICES
    upper_sources, lower_sources = source_rows()
    lower_filter, upper_filter = filter_rows()
    cascode_left, cascode_right = cascode_rows()
    pair = pair_row()
    upper_tail, lower_tail = tail_rows()
    sinks = sink_rows()
    # An odd count puts the two ends of the chain at opposite sides.
    assert ROUT_SEGMENTS % 2 == 1
    rout = ResistorChain(ROUT_W, ROUT_L / ROUT_SEGMENTS, ROUT_SEGMENTS)
    rout_box = kit.transform(rout.box, rotation=90)

    # FLOORPLAN
    # Five met3 columns a side, outermost first: outputs, inputs, folding node and
    # tail, vcp, then vbp over vcn (left) or cmc over vbn (right).
    cascode_gap = 1.0
    core_width = max(upper_sources.width, lower_sources.width, lower_filter.width, 2 * cascode_left.width + cascode_gap,
                     pair.width, upper_tail.width, lower_tail.width, rout_box[2] - rout_box[0],
                     *(row.width for row in sinks))
    left_x = [COLUMN / 2 + k * COLUMN_PITCH for k in range(5)]
    strap_x = left_x[4] + 0.6
    centre = strap_x + 1.0 + core_width / 2
    width = 2 * centre
    right_x = [width - x for x in left_x]
    out_x, in_x, fold_x, vcp_x, bias_x = left_x
    out_rx, in_rx, fold_rx, _, bias_rx = right_x

    stack = [(row, row.lower, row.upper) for row in sinks[::-1]]
    stack.append((rout, rout_box[1], rout_box[3]))
    stack += [(row, row.lower, row.upper) for row in (lower_tail, upper_tail, pair, cascode_left, lower_sources,
                                                      upper_sources, lower_filter, upper_filter)]
    y_of, cursor = {}, RAIL + 0.6
    for item, lower, upper in stack:
        if item is cascode_left:
            cursor += WELL_GAP - ROW_GAP
        y_of[item] = cursor - lower
        cursor += upper - lower + ROW_GAP
    height = cursor - ROW_GAP + 0.8 + RAIL

    # ROWS
    sink_routes = [row.draw(cell, centre, y_of[row]) for row in sinks]
    rout_routes = rout.draw(cell, centre, y_of[rout], 90)
    lower_tail_routes = lower_tail.draw(cell, centre, y_of[lower_tail])
    upper_tail_routes = upper_tail.draw(cell, centre, y_of[upper_tail])
    pair_routes = pair.draw(cell, centre, y_of[pair])
    offset = (cascode_left.width + cascode_gap) / 2
    cascode_left_routes = cascode_left.draw(cell, centre - offset, y_of[cascode_left])
    cascode_right_routes = cascode_right.draw(cell, centre + offset, y_of[cascode_left])
    lower_source_routes = lower_sources.draw(cell, centre, y_of[lower_sources])
    upper_source_routes = upper_sources.draw(cell, centre, y_of[upper_sources])
    filter_routes = [row.draw(cell, centre, y_of[row]) for row in (lower_filter, upper_filter)]
    source_routes = [upper_source_routes, lower_source_routes]
    tail_routes = [upper_tail_routes, lower_tail_routes]

    # SUPPLIES
    rail(cell, 0, width, 0, RAIL)
    rail(cell, 0, width, height - RAIL, height)
    p_rings = [r["ring"] for r in (upper_source_routes, lower_source_routes, *filter_routes)]
    n_rings = [r["ring"] for r in (pair_routes, *tail_routes, *sink_routes)] + [rout_routes["ring"]]
    for side in (-1, 1):
        cascode = cascode_right_routes if side > 0 else cascode_left_routes
        for rings, target in ((p_rings + [cascode["ring"]], height - RAIL / 2), (n_rings, RAIL / 2)):
            inner = strap_x if side < 0 else width - strap_x
            ends = [target]
            for ring in rings:
                middle = (ring[1] + ring[3]) / 2
                edge = ring[0] + RING_REACH if side < 0 else ring[2] - RING_REACH
                kit.rect(cell, "met1", inner, middle - 0.25, edge, middle + 0.25)
                ends.append(middle)
            kit.rect(cell, "met1", inner - 0.25, min(ends), inner + 0.25, max(ends))
    wells = [cascode_left_routes["ring"], cascode_right_routes["ring"], *p_rings]
    kit.rect(cell, kit.NWELL, min(b[0] for b in wells), min(b[1] for b in wells),
             max(b[2] for b in wells), max(b[3] for b in wells))

    # FOLDING NODES AND TAIL
    for fold, x, cascode in (("foldn", fold_x, cascode_left_routes), ("foldp", fold_rx, cascode_right_routes)):
        ys = [reach(cell, r["bands"][fold], x) for r in (*source_routes, cascode, pair_routes)]
        column(cell, x, min(ys), max(ys))
        ys = [reach(cell, r["bands"]["tail"], x) for r in (pair_routes, *tail_routes)]
        column(cell, x, min(ys), max(ys))

    # OUTPUTS
    pin_y = y_of[rout]
    for out, x, cascode, head in (("outn", out_x, cascode_left_routes, rout_routes["start"]),
                                  ("outp", out_rx, cascode_right_routes, rout_routes["end"])):
        ys = [reach(cell, r["bands"][out], x) for r in (cascode, *sink_routes)]
        middle = (head[1] + head[3]) / 2
        kit.via_point(cell, "met1", "met2", (head[0] + head[2]) / 2, middle)
        ys.append(reach(cell, (head[0], middle - 0.16, head[2], middle + 0.16), x))
        column(cell, x, min(ys), max(ys))
        kit.port(cell, out, "met3", x - COLUMN / 2, pin_y - 1.0, x + COLUMN / 2, pin_y + 1.0)

    # INPUTS
    pin_y = y_of[pair]
    for net, x, pin in (("inp", in_x, (0.0, 1.0)), ("inn", in_rx, (width - 1.0, width))):
        ys = [reach(cell, pair_routes["tracks"][(net, side)], x) for side in ("top", "bottom")]
        column(cell, x, min(ys), max(ys))
        reach(cell, (pin[0], pin_y - TRACK / 2, pin[1], pin_y + TRACK / 2), x)
        kit.port(cell, net, "met2", pin[0], pin_y - TRACK / 2, pin[1], pin_y + TRACK / 2)

    # BIASES
    top_pins = [("vbp", bias_x, [r["tracks"][("vbp", "top")] for r in (*source_routes, *filter_routes)]),
                ("cmc", bias_rx, [r["tracks"][("cmc", "top")] for r in source_routes]),
                ("vcp", vcp_x, [r["tracks"][("vcp", side)] for r in (cascode_left_routes, cascode_right_routes)
                                for side in ("top", "bottom")])]
    for net, x, tracks in top_pins:
        ys = [reach(cell, track, x) for track in tracks]
        column(cell, x, min(ys), height - COLUMN / 2)
        kit.port(cell, net, "met3", x - COLUMN / 2, height - RAIL, x + COLUMN / 2, height)
    bottom_pins = [("vcn", bias_x, [r["tracks"][("vcn", "top")] for r in sink_routes]),
                   ("vbn", bias_rx, [r["tracks"][("vbn", "top")] for r in tail_routes])]
    for net, x, tracks in bottom_pins:
        ys = [reach(cell, track, x) for track in tracks]
        column(cell, x, COLUMN / 2, max(ys))
        kit.port(cell, net, "met3", x - COLUMN / 2, 0, x + COLUMN / 2, RAIL)

    kit.port(cell, "avdd", "met2", 0, height - RAIL, width, height)
    kit.port(cell, "avss", "met2", 0, 0, width, RAIL)
    return cell


if __name__ == "__main__":
    kit.write(ota_cell(), sys.argv[1])
