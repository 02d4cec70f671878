"""Device voltage stress from a raw file"""

import re
from dataclasses import dataclass

import numpy as np

GROUND = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))
CHUNK_VALUES = 1 << 21

MODEL = re.compile(r"(?:^|[:.])sg13g2_(lv|hv)_(nmos|pmos)(?:_\w+)?$")
MOS_HINT = re.compile(r"sg13(?:g2)?_(?:lv|hv)_[np]mos")
CARD = re.compile(r"^\s*(\d+)\s*:\s?(.*)$")


class ListingError(ValueError):
    pass


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    line: int = 0

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def label(self):
        # Show the instance path of the kit subcircuit, not its inner N element.
        label = self.name[2:] if self.name.startswith("n.") else self.name
        return re.sub(r"\.nsg13_(?:lv|hv)_[np]mos$", "", label)


@dataclass
class Peak:
    value: float
    device: Device = None
    detail: str = ""
    time: float = float("nan")


def _cards(text):
    # Join continuation lines and drop the title card.
    cards = []
    for line in text.splitlines():
        match = CARD.match(line)
        if match:
            cards.append([int(match.group(1)), match.group(2).strip()])
        elif line.strip().startswith("+") and cards:
            cards[-1][1] += " " + line.strip()[1:].strip()
    return cards[1:]


def parse_listing(text, source="listing"):
    """Transistors of an expanded ngspice listing (listing e)."""
    devices = []
    for number, card in _cards(text):
        tokens = card.lower().split()
        if not tokens or tokens[0][0] not in "nm":
            continue

        model_at = next((position for position, token in enumerate(tokens[1:], 1) if MODEL.search(token)), None)
        if model_at is None:
            if MOS_HINT.search(card.lower()):
                raise ListingError(f"{source} line {number}: no sg13g2 MOS model in {card[:120]!r}")
            continue

        nodes = tokens[1:model_at]
        if len(nodes) != 4 or any(("=" in node or "(" in node) for node in nodes):
            raise ListingError(
                f"{source} line {number}: {tokens[0]} has nodes {nodes}, expected drain gate source bulk")
        flavour, kind = MODEL.search(tokens[model_at]).groups()
        devices.append(Device(tokens[0], flavour, kind[0], *nodes, line=number))

    if not devices:
        raise ListingError(f"{source}: no sg13g2 transistor found")
    return devices


def read_listing(path):
    with open(path, encoding="latin-1") as handle:
        return parse_listing(handle.read(), source=str(path))


class _Tracker:
    def __init__(self, devices, detail):
        self.devices = devices
        self.detail = detail
        self.peak = Peak(-np.inf)

    def update(self, values, times, detail=None):
        if values.size == 0:
            return
        flat = int(np.argmax(values))
        row, column = divmod(flat, values.shape[1])
        value = float(values[row, column])
        if value > self.peak.value:
            device = self.devices[column] if self.devices is not None else None
            label = detail[column] if isinstance(detail, list) else (detail or self.detail)
            self.peak = Peak(value, device, label, float(times[row]))


def _window(time, t0, t1):
    start = time[0] if t0 is None else float(t0)
    stop = time[-1] if t1 is None else float(t1)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise StressError("window limits must be finite")
    if start >= stop or start < time[0] or stop > time[-1]:
        raise StressError(f"window [{start:g}, {stop:g}] s is empty or outside the record "
                          f"[{time[0]:g}, {time[-1]:g}] s")
    return start, stop


def _edge_row(raw, time, instant, columns):
    # Interpolate every column at a window edge that falls between samples.
    after = int(np.searchsorted(time, instant, side="left"))
    if time[after] == instant:
        return raw.rows(after, after + 1, columns)[0]
    before = raw.rows(after - 1, after, columns)[0]
    later = raw.rows(after, after + 1, columns)[0]
    weight = (instant - time[after - 1]) / (time[after] - time[after - 1])
    return before + weight * (later - before)


def device_stress(raw, devices, t0=None, t1=None, min_nodes=(), chunk_rows=None):
    """Worst terminal voltages over the window, as a dict of Peak.

    Keys: lv_max_v, hv_max_v, well_fwd_max_v, body_fwd_max_v and node_min_v,
    each present only when its devices or nodes exist.
    """
    if not devices:
        raise StressError("no devices given")
    time = raw.time
    start, stop = _window(time, t0, t1)

    # map nodes to raw columns
    columns = []
    slot = {}
    for name in GROUND:
        slot[name] = -1

    def column_of(node, owner):
        if node not in slot:
            if not raw.has(node):
                raise StressError(f"{owner}: node {node!r} is not in {raw.path}")
            columns.append(raw.index(node))
            slot[node] = len(columns) - 1
        return slot[node]

    terminals = np.array([[column_of(node, f"device {device.name}") for node in device.nodes]
                          for device in devices], dtype=int)
    node_list = [node.strip().lower() for node in min_nodes]
    node_slots = np.array([column_of(node, "minimum list") for node in node_list], dtype=int)
    if node_slots.size and np.any(node_slots < 0):
        raise StressError("ground is not a node to search for a minimum")
    ground = len(columns)
    terminals[terminals < 0] = ground

    # group devices
    def group(selected):
        indices = [position for position, device in enumerate(devices) if selected(device)]
        return [devices[position] for position in indices], terminals[indices]

    lv_devices, lv_terminals = group(lambda device: device.flavour == "lv")
    hv_devices, hv_terminals = group(lambda device: device.flavour == "hv")
    p_devices, p_terminals = group(lambda device: device.polarity == "p")
    n_devices, n_terminals = group(lambda device: device.polarity == "n")
    pair_names = [f"{TERMINALS[first]}-{TERMINALS[second]}" for first, second in PAIRS]

    # keep one worst value per figure
    trackers = {}
    if lv_devices:
        trackers["lv_max_v"] = _Tracker(lv_devices, "")
    if hv_devices:
        trackers["hv_max_v"] = _Tracker(hv_devices, "")
    if p_devices:
        trackers["well_fwd_max_v"] = _Tracker(p_devices, "max(s,d)-b")
    if n_devices:
        trackers["body_fwd_max_v"] = _Tracker(n_devices, "b-min(s,d)")
    if node_list:
        trackers["node_min_v"] = _Tracker(None, "")

    # update every figure from one block of rows
    def process(times, block):
        if not np.all(np.isfinite(block)):
            raise StressError(f"{raw.path}: non-finite voltage near t = {times[0]:g} s")
        volts = np.concatenate([block, np.zeros((block.shape[0], 1))], axis=1)
        for key, group_terminals in (("lv_max_v", lv_terminals), ("hv_max_v", hv_terminals)):
            if key not in trackers:
                continue
            levels = [volts[:, group_terminals[:, terminal]] for terminal in range(4)]
            for (first, second), pair in zip(PAIRS, pair_names):
                trackers[key].update(np.abs(levels[first] - levels[second]), times, pair)
        if "well_fwd_max_v" in trackers:
            drain, _, source, bulk = (volts[:, p_terminals[:, terminal]] for terminal in range(4))
            trackers["well_fwd_max_v"].update(np.maximum(source, drain) - bulk, times)
        if "body_fwd_max_v" in trackers:
            drain, _, source, bulk = (volts[:, n_terminals[:, terminal]] for terminal in range(4))
            trackers["body_fwd_max_v"].update(bulk - np.minimum(source, drain), times)
        if "node_min_v" in trackers:
            trackers["node_min_v"].update(-volts[:, node_slots], times, node_list)

    # walk the window in blocks, edges first and last
    def edge(instant):
        index = min(int(np.searchsorted(time, instant)), len(time) - 1)
        if time[index] != instant:
            process(np.array([instant]), _edge_row(raw, time, instant, columns)[np.newaxis, :])

    edge(start)
    first = int(np.searchsorted(time, start, side="left"))
    last = int(np.searchsorted(time, stop, side="right"))
    rows = chunk_rows or max(1, CHUNK_VALUES // max(len(columns), 1))
    for begin in range(first, last, rows):
        end = min(begin + rows, last)
        process(time[begin:end], raw.rows(begin, end, columns))
    edge(stop)

    results = {key: tracker.peak for key, tracker in trackers.items()}
    if "node_min_v" in results:
        results["node_min_v"].value = -results["node_min_v"].value
    return results
