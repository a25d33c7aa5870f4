import math
import os
import subprocess
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICE_DIR = os.path.join(ROOT, "build", "kit")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)

LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
METAL = {"li1": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
STACK = ["li1", "met1", "met2", "met3", "met4"]

# Cut layer, size and spacing, then the enclosure by the metal below and by the
# metal above, each as (all sides, two opposite sides).
CUTS = {
    "li1": (MCON, 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": (VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": (VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "met3": (VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
GRID = 0.005

_devices = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT DEVICES
def _device_name(device, params):
    short = device.replace("sky130_fd_pr__", "")
    text = "_".join(f"{key}{value}" for key, value in params)
    return f"{short}_{text}".replace(".", "p").replace("-", "m").replace("+", "plus")


def _generate(device, params, path):
    arguments = " ".join(f"{key} {value}" for key, value in params)
    script = f"""
set before [cellname list allcells]
magic::gencell sky130::{device} dev1 {arguments}
foreach name [cellname list allcells] {{
    if {{[lsearch -exact $before $name] < 0 && [string match {device}_* $name]}} {{
        set made $name
    }}
}}
load $made
gds write {{{path}}}
quit -noprompt
"""
    with tempfile.TemporaryDirectory(dir=DEVICE_DIR) as work:
        with open(os.path.join(work, "make.tcl"), "w") as handle:
            handle.write(script)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "make.tcl"],
            cwd=work, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
        if not os.path.exists(path):
            raise RuntimeError(f"magic made no {device} {arguments}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def device(device, **params):
    """Return a kit device drawn by Magic's generator as a gdstk cell, made once per parameter set."""
    ordered = tuple(sorted(params.items()))
    key = (device, ordered)
    if key in _devices:
        return _devices[key]

    name = _device_name(device, ordered)
    os.makedirs(DEVICE_DIR, exist_ok=True)
    path = os.path.join(DEVICE_DIR, name + ".gds")
    if not os.path.exists(path):
        # Write beside the target and rename, so two block scripts running at once
        # never read a half-written file.
        partial = path + f".{os.getpid()}.part"
        _generate(device, ordered, partial)
        os.replace(partial, path)

    library = gdstk.read_gds(path)
    top = library.top_level()[0]
    top.name = name

    # Magic's outline layer would only redefine the boundary of the flattened block
    top.filter([(235, 4)], remove=True)
    for index, child in enumerate(top.dependencies(True)):
        child.name = f"{name}_{index}"
    _devices[key] = top
    return top


def nfet(w, l, nf=1, **extra):
    return device("sky130_fd_pr__nfet_01v8", w=w, l=l, nf=nf, **extra)


def pfet(w, l, nf=1, **extra):
    return device("sky130_fd_pr__pfet_01v8", w=w, l=l, nf=nf, **extra)


def res_high_po(w, l, **extra):
    width = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[w]
    return device(f"sky130_fd_pr__res_high_po_{width}", w=w, l=l, **extra)


def mim(w, l, **extra):
    return device("sky130_fd_pr__cap_mim_m3_1", w=w, l=l, **extra)


def shapes(cell, layer):
    """Rectangles of one layer in a device cell, flattened, as (x0, y0, x1, y1)."""
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


# TERMINALS
# Boxes in the device's own coordinates; transform() takes them to the parent.
def _ring(cell):
    taps = shapes(cell, TAP)
    if not taps:
        return None
    return (min(b[0] for b in taps), min(b[1] for b in taps), max(b[2] for b in taps), max(b[3] for b in taps))


def mos_terminals(cell):
    """Source and drain strips left to right, gate pads above and below, guard ring outline."""
    diff = shapes(cell, DIFF)
    bottom, top = min(b[1] for b in diff), max(b[3] for b in diff)
    strips, gates_top, gates_bottom, ring_bars = [], [], [], []
    ring = _ring(cell)
    for box in shapes(cell, MET1):
        if box[1] >= bottom - 0.01 and box[3] <= top + 0.01:
            strips.append(box)
        elif ring and (box[1] < ring[1] + 0.2 and box[3] > ring[1] or box[3] > ring[3] - 0.2 and box[1] < ring[3]
                       or box[0] < ring[0] + 0.2 and box[2] > ring[0] or box[2] > ring[2] - 0.2 and box[0] < ring[2]):
            ring_bars.append(box)
        elif box[1] >= top:
            gates_top.append(box)
        else:
            gates_bottom.append(box)
    return {"strips": sorted(strips), "gates_top": sorted(gates_top), "gates_bottom": sorted(gates_bottom),
            "ring": ring, "ring_met1": ring_bars}


def res_terminals(cell):
    """End pads bottom then top (the body runs along y), guard ring outline and its met1 bars."""
    ring = _ring(cell)
    ends, ring_bars = [], []
    for box in shapes(cell, MET1):
        inside = ring is None or (box[0] > ring[0] + 0.2 and box[2] < ring[2] - 0.2
                                  and box[1] > ring[1] + 0.2 and box[3] < ring[3] - 0.2)
        (ends if inside else ring_bars).append(box)
    ends.sort(key=lambda b: b[1])
    return {"ends": ends, "ring": ring, "ring_met1": ring_bars}


def mim_terminals(cell):
    """Top plate on met4 over the capm, the bottom plate's met4 strip, the met3 plate and the capm outline."""
    capm = shapes(cell, CAPM)[0]
    top = bottom = None
    for box in shapes(cell, MET4):
        if box[0] < capm[2] and box[2] > capm[0]:
            top = box
        else:
            bottom = box
    return {"top": top, "bottom": bottom, "plate": shapes(cell, MET3)[0], "capm": capm}


def transform(box, x=0.0, y=0.0, rotation=0, mirror=False):
    """A box of a child placed by place() with the same arguments, in the parent's coordinates."""
    corners = [(box[0], box[1]), (box[2], box[3])]
    moved = []
    for cx, cy in corners:
        if mirror:
            cy = -cy
        for _ in range(int(rotation // 90) % 4):
            cx, cy = -cy, cx
        moved.append((cx + x, cy + y))
    (ax, ay), (bx, by) = moved
    return (round(min(ax, bx), 3), round(min(ay, by), 3), round(max(ax, bx), 3), round(max(ay, by), 3))


def schematic_sizes(path):
    """Instance parameters of a hand-written subcircuit, by instance name, as numbers."""
    sizes = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = float(value)
            sizes[words[0].lower()] = values
    return sizes


# WIRING
def rect(cell, layer, x0, y0, x1, y1):
    if isinstance(layer, str):
        layer = METAL[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width):
    """Manhattan path of rectangles through the given points, square ends of half the width."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def cut_array(cell, lower, x0, y0, x1, y1, long="y"):
    """Cuts from lower to the next layer up, as many as fit in the box, and both metals.

    Each metal covers the box and encloses the cuts by its rule, with the larger
    enclosure at the two ends along the axis named by long.
    """
    cut, size, space, below, above = CUTS[lower]
    upper = STACK[STACK.index(lower) + 1]
    margin_x = max(below[long == "x"], above[long == "x"])
    margin_y = max(below[long == "y"], above[long == "y"])
    columns = max(1, int((x1 - x0 - 2 * margin_x + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin_y + space) / (size + space) + 1e-6))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2)
    start_y = snap((y0 + y1 - span_y) / 2)
    for i in range(columns):
        for j in range(rows):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            rect(cell, cut, cx, cy, cx + size, cy + size)
    for layer, enclosure in ((lower, below), (upper, above)):
        ex = enclosure[long == "x"]
        ey = enclosure[long == "y"]
        rect(cell, layer, min(x0, start_x - ex), min(y0, start_y - ey),
             max(x1, start_x + span_x + ex), max(y1, start_y + span_y + ey))


def via_stack(cell, bottom, top, x0, y0, x1, y1, long="y"):
    """Cuts from bottom up to top over one box; each metal covers at least the box."""
    for lower in STACK[STACK.index(bottom):STACK.index(top)]:
        cut_array(cell, lower, x0, y0, x1, y1, long)


def via_point(cell, bottom, top, x, y, columns=1, rows=1, long="y"):
    """The smallest stack holding columns by rows cuts at each level, centred on a point.

    Returns the outline of the top metal.
    """
    outline = None
    for lower in STACK[STACK.index(bottom):STACK.index(top)]:
        _, size, space, _, above = CUTS[lower]
        half_x = (columns * size + (columns - 1) * space) / 2
        half_y = (rows * size + (rows - 1) * space) / 2
        cut_array(cell, lower, x - half_x, y - half_y, x + half_x, y + half_y, long)
        outline = (snap(x - half_x - above[long == "x"]), snap(y - half_y - above[long == "y"]),
                   snap(x + half_x + above[long == "x"]), snap(y + half_y + above[long == "y"]))

    # met3 and met4 pads need 0.24 um2
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top) + 1]:
        if layer in ("met3", "met4"):
            box = rect(cell, layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            if layer == top:
                outline = (min(outline[0], box[0]), min(outline[1], box[1]),
                           max(outline[2], box[2]), max(outline[3], box[3]))
    return outline


# PORTS
def port(cell, name, layer, x0, y0, x1, y1):
    """A pin shape and a label on metal, in the cell that is the block's top."""
    pin = PIN[layer]
    label = LABEL[layer]
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=label[0], texttype=label[1]))


# PLACEMENT
def place(cell, child, x=0.0, y=0.0, rotation=0, mirror=False):
    """Place a child with its origin at (x, y); mirror about the x axis first, then rotate by a multiple of 90 degrees."""
    reference = gdstk.Reference(child, (snap(x), snap(y)), rotation=math.radians(rotation),
                                x_reflection=mirror)
    cell.add(reference)
    return reference


def write(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
