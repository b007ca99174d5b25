"""Terminal voltages of every kit device against its rating, from a flattened netlist and simulated node voltages."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sim.measure import MeasureError

# SG13G2 Process Specification, introduction and sections 2 and 3.1. Each rating is (held, peak) in volts. A held
# voltage is the mean over HOLD, so the overshoot of a switching edge counts against the peak rating only. sg13_lv is
# a 1.2 V device, held to its supply plus 10% and peaking at the 1.65 V gate limit of section 2.1 (the drain breakdown
# is 2.0 V at least). sg13_hv is held to 3.3 V. npn13G2 is held to the minimum BVceo while it conducts, which section
# 3.1 measures at 0.3 to 0.75 mA/um2 (about 20 uA for Nx=1), so IC_ON is a twentieth of that. Below it the collector
# leakage has too little current to multiply, and VCE is held to the minimum BVcbo, as VCB always is. The kit's own
# standard cells run from VDD12 within their rating and are held to the peak rating only, because their floating
# stack nodes sit a few hundred millivolts outside the rails between edges.
MOS_RATING = {"sg13_lv_nmos": (1.32, 1.65), "sg13_lv_pmos": (1.32, 1.65),
              "sg13_hv_nmos": (3.3, 3.3), "sg13_hv_pmos": (3.3, 3.3)}
HBT_RATING = {"npn13g2": {"vce": (1.4, 1.4), "vce_off": (3.8, 3.8), "vcb": (3.8, 3.8)}}
IC_ON = 1e-6
HOLD = 1e-9

# every MOS pair that the rating bounds, gate oxide and channel
MOS_PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"), ("vgb", "g", "b"), ("vbs", "b", "s"))

# kit devices with no voltage rating in the bench
UNRATED = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic", "cap_rfcmim"}

MOS_TERMINALS = ("d", "g", "s", "b")
HBT_TERMINALS = ("c", "b", "e", "s")


@dataclass
class Subckt:
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nodes: dict
    kit_cell: bool = False

    @property
    def current(self):
        """The saved collector current of an HBT, as ngspice names it inside the kit's subcircuit."""
        return f"@q.{self.path}.qnpn13g2[ic]"


def netlist_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MeasureError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def parse(text, subckts=None):
    """Subcircuit definitions and the top-level instances of a netlist. A name defined twice keeps its first."""
    subckts = {} if subckts is None else subckts
    top, current, name = [], None, None
    for line in netlist_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {tokens[1]} starts inside {name}")
            name = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(ports)
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no subcircuit open")
            subckts.setdefault(name, current)
            current = None
        elif tokens[0].startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            if len(nodes) < 2:
                raise MeasureError(f"instance with no nodes: {line!r}")
            element = (tokens[0], nodes[:-1], nodes[-1])
            (current.elements if current is not None else top).append(element)
    if current is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return subckts, top


def flatten(subckts, top, prefix=""):
    """Every rated kit device under the given instances, with nodes named as ngspice names them."""
    devices = []

    def walk(elements, mapping, path, kit_cell=False):
        for instance, nodes, model in elements:
            local = [mapping.get(node, node if node == "0" else f"{path}{node}") for node in nodes]
            full = f"{path}{instance}"
            if model in MOS_RATING:
                if len(local) != 4:
                    raise MeasureError(f"{full}: a MOS has 4 terminals, not {len(local)}")
                devices.append(Device(full, model, dict(zip(MOS_TERMINALS, local)), kit_cell))
            elif model in HBT_RATING:
                if len(local) not in (4, 5):
                    raise MeasureError(f"{full}: an HBT has 4 or 5 terminals, not {len(local)}")
                devices.append(Device(full, model, dict(zip(HBT_TERMINALS, local)), kit_cell))
            elif model in UNRATED:
                continue
            elif model in subckts:
                child = subckts[model]
                if len(child.ports) != len(local):
                    raise MeasureError(f"{full}: {len(local)} nodes for the {len(child.ports)} ports of {model}")
                walk(child.elements, dict(zip(child.ports, local)), full + ".", kit_cell or model.startswith("sg13g2_"))
            else:
                raise MeasureError(f"{full}: no definition or rating for {model}")

    walk(top, {}, prefix)
    return devices


def nodes_of(devices):
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ASCII, real data; node voltages are keyed by bare node name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    blob = path.read_bytes()
    header_end = max(blob.find(b"Binary:\n"), blob.find(b"Values:\n"))
    if header_end < 0:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    header = blob[:header_end].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            names.append(parts[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as missing:
        raise MeasureError(f"{path}: header lacks variable or point count") from missing
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    body = blob[header_end + len(b"Binary:\n"):]
    if blob[header_end:header_end + 7] == b"Binary:":
        if len(body) < 8 * count * points:
            raise MeasureError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
        data = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        tokens = body.decode("ascii", errors="replace").split()
        if len(tokens) != (count + 1) * points:
            raise MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
        try:
            data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError as garbled:
            raise MeasureError(f"{path}: {garbled}") from garbled
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinity in the data")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = data[:, index]
    return vectors


def held(t, v, window=HOLD):
    """Largest mean of v over any window of the given length; the whole record where it is shorter."""
    if t is None or len(v) < 2:
        return float(np.max(v))
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    if t[-1] - t[0] <= window:
        return float(area[-1] / (t[-1] - t[0]))
    ends = t[t >= t[0] + window]
    means = (np.interp(ends, t, area) - np.interp(ends - window, t, area)) / window
    return float(np.max(means))


def _worst(t, series, ratings, peak_only=False):
    """(excess, label, value, rating) over the named series, each against its (held, peak) rating."""
    candidates = []
    for label, values in series.items():
        held_rating, peak_rating = ratings[label] if isinstance(ratings, dict) else ratings
        peak = float(np.max(values))
        candidates.append((peak - peak_rating, f"{label} peak", peak, peak_rating))
        if held_rating < peak_rating and not peak_only:
            mean = held(t, values)
            candidates.append((mean - held_rating, f"{label} held", mean, held_rating))
    return max(candidates)


def stresses(devices, voltages):
    """For each device: (excess over rating in V, quantity, worst value in V, rating, path), excess largest first."""
    lengths = {len(v) for name, v in voltages.items() if name != "time"}
    if len(lengths) != 1:
        raise MeasureError(f"node vectors differ in length: {sorted(lengths)}")
    size = lengths.pop()
    ground = np.zeros(size)
    t = voltages.get("time")
    if t is not None and (len(t) != size or np.any(np.diff(t) <= 0)):
        raise MeasureError("time does not increase over the node vectors")

    def node(name):
        if name == "0":
            return ground
        if name not in voltages:
            raise MeasureError(f"no voltage saved for node {name}")
        return voltages[name]

    rows = []
    for device in devices:
        v = {terminal: node(name) for terminal, name in device.nodes.items()}
        if device.model in MOS_RATING:
            series = {label: np.abs(v[a] - v[b]) for label, a, b in MOS_PAIRS}
            rows.append((*_worst(t, series, MOS_RATING[device.model], device.kit_cell), device.path))
        else:
            key = f"i({device.current})"
            if key not in voltages:
                raise MeasureError(f"no collector current saved for {device.path}")
            vce = v["c"] - v["e"]
            series = {"vce": np.where(voltages[key] >= IC_ON, vce, 0.0), "vce_off": vce, "vcb": v["c"] - v["b"]}
            rows.append((*_worst(t, series, HBT_RATING[device.model]), device.path))
    if not rows:
        raise MeasureError("no rated device to check")
    rows.sort(key=lambda row: row[0], reverse=True)
    return rows
