import re

import numpy as np

from .errors import MeasureError

BAND = (10e3, 10e6)
TOLERANCE = 1e-6


def band_power(frequency, density, band=BAND, source="spectrum"):
    low, high = band
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasureError(f"{source}: spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{source}: frequencies are not increasing")
    power = np.asarray(density, dtype=float) ** 2

    # band edges
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_power_at(frequency, power, low)], power[inside], [_power_at(frequency, power, high)]))
    return float(np.sum(_segments(points[:-1], points[1:], values[:-1], values[1:])))


def _power_at(frequency, power, target):
    target = min(max(target, frequency[0]), frequency[-1])
    index = int(np.clip(np.searchsorted(frequency, target), 1, len(frequency) - 1))
    f1, f2 = frequency[index - 1], frequency[index]
    p1, p2 = power[index - 1], power[index]
    if p1 > 0 and p2 > 0:
        return float(np.exp(np.interp(np.log(target), np.log([f1, f2]), np.log([p1, p2]))))
    return float(np.interp(target, [f1, f2], [p1, p2]))


def _segments(f1, f2, p1, p2):
    # power law between points, exact for the white and 1/f parts of a spectrum
    result = 0.5 * (p1 + p2) * (f2 - f1)
    ratio = f2 / f1
    positive = (p1 > 0) & (p2 > 0)
    slope = np.zeros_like(f1)
    slope[positive] = np.log(p2[positive] / p1[positive]) / np.log(ratio[positive])
    inverse = positive & (np.abs(slope + 1) < 1e-9)
    general = positive & ~inverse
    result[inverse] = p1[inverse] * f1[inverse] * np.log(ratio[inverse])
    exponent = slope[general] + 1
    result[general] = p1[general] * f1[general] / exponent * (ratio[general] ** exponent - 1)
    return result


def device_vectors(names):
    # ngspice gives each device a total (onoise_r1, onoise.m.x1.m1) and its parts
    # (onoise_r1_thermal, onoise.m.x1.m1.id); only the totals are kept
    candidates = [name for name in names
                  if re.match(r"onoise[._]", name) and name != "onoise_spectrum" and not name.startswith("onoise_total")]
    present = set(candidates)
    devices = []
    for name in candidates:
        part = re.fullmatch(r"(.+)[._]([A-Za-z0-9]+)", name)
        if part and part.group(1) in present:
            continue
        devices.append(name)
    return devices


def contributors(plot, band=BAND):
    frequency = plot.scale
    ranking = []
    for name in device_vectors(plot.names):
        power = band_power(frequency, plot.data[name], band, plot.path.name)
        ranking.append((name[len("onoise") + 1:], power))
    if not ranking:
        raise MeasureError(f"{plot.path.name}: no per-device noise densities (onoise_<device>) in the plot")
    ranking.sort(key=lambda item: item[1], reverse=True)
    return ranking


# BUDGET BY BLOCK
BANDS = ((10e3, 1e6), (1e6, 10e6))
ELECTRON = 1.602176634e-19

BLOCKS = (
    "OTA input pair", "OTA tail", "folding sources", "cascodes", "output sinks", "CMFB",
    "RF1 and RF2", "RT string and switches", "leads", "output resistor",
    "servo input resistors and amplifier", "P sink", "N sink", "bias",
    "input ties and vpd filter", "dummy devices", "bench",
)
CELLS = {"xcore": "iritia_core", "xservo": "iritia_servo", "xbias": "iritia_bias"}
P_SINK_NETS = {"snkp", "snkps", "snkpr", "gatep", "outh"}
N_SINK_NETS = {"snkn", "snkns", "snknr", "gaten", "nref", "nrefs", "nrefr", "nrefh"}
TNET_RT = re.compile(r"xtnet[pn]_(k|r1|r2|b|y|c0|c1|c2)$")
TNET_LEAD = re.compile(r"xtnet[pn]_pl[abm]$")
UNNAMED = re.compile(r"net_")


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = {}


def read_cells(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist, the budget needs the bench's cells")
    lines = []
    for line in path.read_text().lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            cells[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasureError(f"{path.name}: instance {words[0]} in {current.name} has no model")
            current.instances[words[0]] = (positional[:-1], positional[-1])
    for name in CELLS.values():
        if name not in cells:
            raise MeasureError(f"{path.name}: no subcircuit {name}")
    return cells


def device_kind(model):
    for kind in ("nfet", "pfet", "res", "cap"):
        if kind in model:
            return kind
    return "other"


def signal_nets(kind, nodes):
    # the body or substrate terminal is left out
    if kind in ("nfet", "pfet"):
        return nodes[:3]
    if kind == "res":
        return nodes[:2]
    return nodes


def resolve(cells, cell, components, vector):
    subcircuit = cells[cell]
    mapping = {port: port for port in subcircuit.ports}
    prefix = ""
    for component in components:
        if component not in subcircuit.instances:
            raise MeasureError(f"{vector}: no instance {component} in {subcircuit.name}")
        nodes, model = subcircuit.instances[component]
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in cells:
            # magic names a net inside a placed subcircuit by its instance, as xota_tail
            subcircuit = cells[model]
            if len(subcircuit.ports) != len(nets):
                raise MeasureError(f"{vector}: {component} has {len(nets)} nodes against "
                                   f"{len(subcircuit.ports)} ports of {model}")
            mapping = dict(zip(subcircuit.ports, nets))
            prefix = f"{prefix}{component}_"
            continue
        kind = device_kind(model)
        return cell, kind, signal_nets(kind, nets)
    raise MeasureError(f"{vector}: path ends inside a subcircuit")


class Netlist:
    def __init__(self, cells):
        self.cells = cells
        self.reach = {}

    def named(self, cell, nets):
        # extracted resistors come in segments joined by unnamed nets, so a device
        # is described by the named nets it reaches through them
        result = {net for net in nets if not UNNAMED.match(net)}
        for net in nets:
            if UNNAMED.match(net):
                result |= self._reach(cell, net)
        return frozenset(result)

    def _reach(self, cell, start):
        if (cell, start) in self.reach:
            return self.reach[(cell, start)]
        links = {}
        for nodes, model in self.cells[cell].instances.values():
            kind = device_kind(model)
            if kind in ("cap", "other"):
                continue
            nets = signal_nets(kind, nodes)
            for net in nets:
                if UNNAMED.match(net):
                    links.setdefault(net, set()).update(nets)
        seen, named, queue = {start}, set(), [start]
        while queue:
            for net in links.get(queue.pop(), ()):
                if UNNAMED.match(net):
                    if net not in seen:
                        seen.add(net)
                        queue.append(net)
                else:
                    named.add(net)
        for net in seen:
            self.reach[(cell, net)] = frozenset(named)
        return frozenset(named)


def classify(cell, kind, nets):
    if cell == "iritia_bias":
        return "bias"
    if cell == "iritia_servo":
        if nets & P_SINK_NETS:
            return "P sink"
        if nets & N_SINK_NETS:
            return "N sink"
        return "servo input resistors and amplifier"

    folding = {"xota_foldn", "xota_foldp"}
    if nets <= {"avdd", "avss"}:
        return "dummy devices"
    if "xota_tail" in nets:
        return "OTA input pair" if nets & {"gp", "gn"} else "OTA tail"
    if nets == {"vbn", "avss"}:
        return "OTA tail"
    if "cmo" in nets or any(net.startswith("xcmfb_") for net in nets):
        return "CMFB"
    if "vbp" in nets or nets & folding and "cmc" in nets:
        return "folding sources"
    if nets & folding and "vcp" in nets:
        return "cascodes"
    if "vcn" in nets:
        return "output sinks"
    if kind == "res" and {"outp", "outn"} <= nets:
        return "output resistor"
    if any(TNET_LEAD.match(net) for net in nets):
        return "leads"
    if any(TNET_RT.match(net) for net in nets):
        return "RT string and switches"
    if kind == "res" and any(net.endswith("_j") for net in nets):
        return "RF1 and RF2"
    raise MeasureError(f"{cell}: no block for a {kind} on {' '.join(sorted(nets))}")


def locate(netlist, vector):
    # onoise.m.xdut.xchannel.xcore.xota.xinp.msky130_fd_pr__nfet_01v8 or onoise_rref
    name = vector[len("onoise") + 1:].lower()
    parts = name.split(".")
    path = parts[1:] if len(parts) > 1 else parts
    if path[:2] != ["xdut", "xchannel"]:
        return "bench", ("bench", name)
    if len(path) < 4 or path[2] not in CELLS:
        return "input ties and vpd filter", ("channel", ".".join(path[2:3]))
    cell, kind, nets = resolve(netlist.cells, CELLS[path[2]], path[3:], vector)
    named = netlist.named(cell, nets)
    return classify(cell, kind, named), (cell, kind, named)


def budget(plot, cells, bands=BANDS):
    frequency = plot.scale
    netlist = Netlist(cells)
    blocks = {block: np.zeros(len(bands)) for block in BLOCKS}
    devices = {}
    for vector in device_vectors(plot.names):
        powers = np.array([band_power(frequency, plot.data[vector], band, plot.path.name) for band in bands])
        block, key = locate(netlist, vector)
        blocks[block] += powers
        entry = devices.setdefault(key, [block, vector, 0, np.zeros(len(bands))])
        entry[2] += 1
        entry[3] += powers
    if not devices:
        raise MeasureError(f"{plot.path.name}: no per-device noise densities (onoise_<device>) in the plot")
    return blocks, list(devices.items())


def device_label(key, entry):
    if key[0] in ("bench", "channel"):
        return key[1]
    cell, kind, nets = key
    parts = f", {entry[2]} parts" if entry[2] > 1 else ""
    return f"{cell[len('iritia_'):]} {kind} {' '.join(sorted(nets))}{parts}"


def shot_power(frequency, zt, ambient, band):
    return band_power(frequency, np.sqrt(2 * ELECTRON * ambient) * np.abs(zt), band, "noise_zt.raw")
