"""Centroid check of the drawn mirrors of pcore and nmirror, read from Magic's extraction of the top cell."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL = {"pcore": "sg13_hv_pmos", "nmirror": "sg13_hv_nmos"}
PORTS = ("vdd", "pgd", "pg", "pgh", "vcp", "out", "pgb", "pghb", "vcq", "vcs", "vcx", "outb")
NMIRROR_PORTS = ("iref", "ng", "vcn", "pgd", "vcp", "feed", "vss", "vdd", "vcq")
# nmirror's unit stacks by the port their cascode drives, pgd through a shield
NMIRROR_GROUPS = {"iref": "R", "pgd": "D", "vcp": "B", "feed": "F", "vcq": "Q"}
NMIRROR_UNITS = {"R": 1, "D": 2, "B": 1, "F": 1, "Q": 1}
# pcore's units by mirror gate and the gate and drain of each cascode, straight then crossed
GROUPS = {("pg", ("vcp", "pgd"), ("vdd", "pgd")): "D",
          ("pg", ("vcs", "out"), ("vcx", "outb")): "LA",
          ("pgb", ("vcs", "outb"), ("vcx", "out")): "LB",
          ("pgh", ("vcs", "out"), ("vcx", "outb")): "HA",
          ("pghb", ("vcs", "outb"), ("vcx", "out")): "HB"}
UNITS = {"D": 2, "LA": 2, "LB": 2, "HA": 18, "HB": 18}
BIAS_DIODES = ("vcp", "vcq")

# A correct drawing puts each group's centroid on the array centre to within the rounding of
# the 5 nm drawing grid, a few nm. Swapping one L unit with a neighbouring H unit moves L by
# half a unit pitch, over 5 um for units more than 10 um across. We hold each group to
# 0.1 um, some fifty times from either.
TOLERANCE = 0.1

IGNORED = {"timestamp", "version", "tech", "style", "resistclasses", "parameters", "cap",
           "port", "attr", "killnode", "resist", "distance"}
TOKEN = re.compile(r'"([^"]*)"|(\S+)')


class CheckError(ValueError):
    """The extraction is missing or garbled, or its devices don't form the array."""


@dataclass
class Word:
    text: str
    quoted: bool


@dataclass
class Record:
    """One device line, in the units of the file until scaled."""
    where: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    terminals: tuple


class Nets:
    """Node names joined by their equiv lines."""

    def __init__(self):
        self.parent = {}

    def add(self, name):
        self.parent.setdefault(name, name)

    def root(self, name):
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.add(first)
        self.add(second)
        self.parent[self.root(first)] = self.root(second)

    def ports(self, names=PORTS):
        """Map the root of every port net to its port name, after checking all are there."""
        roots = {}
        for port in names:
            if port not in self.parent:
                raise CheckError(f"no net named {port}")
            root = self.root(port)
            if root in roots:
                raise CheckError(f"ports {roots[root]} and {port} are one net")
            roots[root] = port
        return roots


def _words(line, where):
    words = []
    for match in TOKEN.finditer(line):
        quoted, bare = match.groups()
        if bare is not None and '"' in bare:
            raise CheckError(f"{where}: unbalanced quote")
        words.append(Word(quoted, True) if bare is None else Word(bare, False))
    return words


def _number(word, where):
    try:
        value = float(word.text)
    except ValueError:
        raise CheckError(f"{where}: {word.text!r} is not a number") from None
    if word.quoted or not math.isfinite(value):
        raise CheckError(f"{where}: {word.text!r} is not a finite number")
    return value


def _integer(word, where):
    try:
        return int(word.text)
    except ValueError:
        raise CheckError(f"{where}: {word.text!r} is not an integer") from None


def _names(words, count, where):
    if len(words) < count or not all(word.quoted for word in words[:count]):
        raise CheckError(f"{where}: expected {count} quoted node names")
    return [word.text for word in words[:count]]


def _device(words, where, model_wanted, block):
    if len(words) < 7:
        raise CheckError(f"{where}: device line too short")
    kind, model = words[1].text, words[2].text
    if kind != "msubckt":
        raise CheckError(f"{where}: device class {kind!r} is not read, expected msubckt")
    if model != model_wanted:
        raise CheckError(f"{where}: device {model!r} is not an {model_wanted}, and {block} has "
                         "no other")
    left, bottom, right, top = (_integer(word, where) for word in words[3:7])
    rest = words[7:]
    parameters = {}
    while rest and not rest[0].quoted and "=" in rest[0].text:
        key, value = rest.pop(0).text.split("=", 1)
        parameters[key] = Word(value, False)
    # substrate, then gate and two diffusions, each a name, a length and its attributes
    if len(rest) != 10 or not all(rest[k].quoted for k in (0, 1, 4, 7)):
        raise CheckError(f"{where}: expected substrate, gate and two diffusions after the "
                         "parameters")
    for k in (2, 5, 8):
        _integer(rest[k], where)
    for key in ("w", "l"):
        if key not in parameters:
            raise CheckError(f"{where}: device has no {key}")
    return Record(where, (left + right) / 2, (bottom + top) / 2,
                  _number(parameters["w"], where), _number(parameters["l"], where),
                  rest[1].text, (rest[4].text, rest[7].text))


def read_extraction(path, block="pcore"):
    """Return the device records, in um, and the nets of a flat Magic extraction."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None

    nets, records, scales = Nets(), [], []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        # Magic's own reader skips comment lines too
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = _words(line, where)
        keyword = words[0].text if not words[0].quoted else ""
        if keyword in ("node", "substrate"):
            if len(words) < 7:
                raise CheckError(f"{where}: {keyword} line too short")
            for word in words[2:6]:
                _number(word, where)
            nets.add(_names(words[1:], 1, where)[0])
        elif keyword == "equiv":
            if len(words) != 3:
                raise CheckError(f"{where}: equiv joins two names, got {len(words) - 1} words")
            nets.join(*_names(words[1:], 2, where))
        elif keyword == "device":
            records.append(_device(words, where, MODEL[block], block))
        elif keyword == "scale":
            if len(words) != 4:
                raise CheckError(f"{where}: scale line needs three numbers")
            resistance, capacitance, length = (_number(word, where) for word in words[1:])
            scales.append(length)
        elif keyword in ("use", "merge"):
            raise CheckError(f"{where}: {keyword} line, so the top cell is not flat")
        elif keyword == "fet":
            raise CheckError(f"{where}: old-style fet records are not read")
        elif keyword not in IGNORED:
            raise CheckError(f"{where}: unknown line {words[0].text!r}")

    if len(scales) != 1 or not scales[0] > 0:
        raise CheckError(f"{path}: needs one scale line with a positive length unit, "
                         f"found {len(scales)}")
    if not records:
        raise CheckError(f"{path}: no {MODEL[block]} devices")
    um = scales[0] / 100  # the length unit is in centimicrons
    for record in records:
        for name in (record.gate, *record.terminals):
            if name not in nets.parent:
                raise CheckError(f"{record.where}: terminal {name!r} is no node of the file")
        record.x, record.y, record.w, record.l = (record.x * um, record.y * um,
                                                  record.w * um, record.l * um)
    return records, nets


def _point(records):
    return np.mean([[record.x, record.y] for record in records], axis=0)


def _unplaced(records, reason):
    x, y = _point(records)
    return CheckError(f"device at ({x:.3f}, {y:.3f}) um {reason}, so it can't be placed in a "
                      "unit")


def place(records, nets):
    """Sort the records into groups D, LA, LB, HA and HB, the dummies and the bias diodes.

    Returns the records of each group, those of the dummies and the records in a device.
    """
    ports = nets.ports()

    def net(name):
        root = nets.root(name)
        return ports.get(root, root)

    dummies, diodes, mirrors, others = [], {name: 0 for name in BIAS_DIODES}, {}, []
    for record in records:
        gate = net(record.gate)
        first, second = (net(name) for name in record.terminals)
        if gate == first == second == "vdd":
            dummies.append(record)
        elif gate in BIAS_DIODES and {first, second} == {"vdd", gate}:
            diodes[gate] += 1  # MPB or MPQ, outside the array
        elif "vdd" in (first, second):
            drain = second if first == "vdd" else first
            if drain in PORTS:
                raise _unplaced([record], f"has gate {gate} between vdd and the port {drain}")
            mirrors.setdefault(drain, []).append((record, gate))
        else:
            others.append(record)

    # cascodes on the mirror drains, by gate and drain
    cascodes = {inner: {} for inner in mirrors}
    for record in others:
        gate = net(record.gate)
        terminals = [net(name) for name in record.terminals]
        inner = [name for name in terminals if name in mirrors]
        if len(inner) != 1:
            raise _unplaced([record], f"has gate {gate} and diffusions {terminals[0]} and "
                            f"{terminals[1]}")
        terminals.remove(inner[0])
        cascodes[inner[0]].setdefault((gate, terminals[0]), []).append(record)

    groups = {kind: [] for kind in UNITS}
    units = {kind: 0 for kind in UNITS}
    counts = set()
    for inner, mirror in mirrors.items():
        pairs = cascodes[inner]
        unit = [record for record, _ in mirror] + [r for pair in pairs.values() for r in pair]
        gates = {gate for _, gate in mirror}
        if not pairs:
            raise _unplaced(unit, f"has no cascode on its drain net {inner}")
        if len(gates) != 1:
            raise _unplaced(unit, f"mixes mirror gates {' '.join(sorted(gates))} on net {inner}")
        gate = gates.pop()
        kind = next((kind for (mirror_gate, *pair), kind in GROUPS.items()
                     if mirror_gate == gate and set(pair) == set(pairs)), None)
        if kind is None:
            listed = ", ".join(f"{g} to {d}" for g, d in sorted(pairs))
            raise _unplaced(unit, f"has mirror gate {gate} and cascodes {listed}, which make "
                            "no group")
        groups[kind] += unit
        units[kind] += 1
        counts.add((len(mirror), *(len(pair) for pair in pairs.values())))

    wrong = [f"{kind} has {units[kind]} of {count}"
             for kind, count in UNITS.items() if units[kind] != count]
    if wrong:
        sizes = " or ".join(f"{m} mirror and {' + '.join(map(str, c))} cascode records"
                            for m, *c in sorted(counts))
        raise CheckError(f"wrong unit count{'s' if len(wrong) > 1 else ''}: "
                         + ", ".join(wrong) + f", in units of {sizes}")

    # Offsets within a unit cancel only when every unit is drawn alike.
    array = [record for kind in groups for record in groups[kind]] + dummies
    shapes = {(round(record.w, 6), round(record.l, 6)) for record in array}
    if len(shapes) != 1:
        listed = ", ".join(f"w {w:g} um l {l:g} um" for w, l in sorted(shapes))
        raise CheckError(f"array devices are not drawn alike: {listed}")
    if len(counts) != 1 or len(set(next(iter(counts)))) != 1:
        listed = ", ".join(" and ".join(map(str, unit)) for unit in sorted(counts))
        raise CheckError(f"units are not drawn alike: mirror and cascode records {listed}")
    per_device = counts.pop()[0]
    if len(dummies) % (3 * per_device):
        raise CheckError(f"{len(dummies)} dummy records do not make whole units of "
                         f"{3 * per_device}")
    missing = [name for name, count in diodes.items() if not count]
    if missing:
        raise CheckError(f"no bias diode on {' or '.join(missing)}")
    return groups, dummies, per_device


def offsets(groups, dummies):
    """Return the array centre and each group's centroid offset from it, in um."""
    array = [record for kind in groups for record in groups[kind]] + dummies
    centre = _point(array)
    return centre, {kind: _point(records) - centre for kind, records in groups.items()}


def report(path):
    """Return the printed table and the failures of one extraction."""
    records, nets = read_extraction(path)
    groups, dummies, per_device = place(records, nets)
    centre, offset = offsets(groups, dummies)
    devices = sum(len(records) for records in groups.values()) + len(dummies)
    form = "1 record" if per_device == 1 else f"{per_device} records"
    shape = groups["D"][0]
    lines = [f"array centre ({centre[0]:.3f}, {centre[1]:.3f}) um over {devices // per_device} "
             f"devices, each {form} of w {shape.w:g} um l {shape.l:g} um, "
             f"{len(dummies) // (3 * per_device)} dummy units among them and the bias diodes "
             f"on {' and '.join(BIAS_DIODES)} left out",
             "",
             "| group | units | x (um) | y (um) | distance (um) |",
             "|---|---|---|---|---|"]
    failures = []
    for kind, (x, y) in offset.items():
        distance = math.hypot(x, y)
        x, y = (round(value, 3) + 0.0 for value in (x, y))  # no -0.000
        lines.append(f"| {kind} | {UNITS[kind]} | {x:.3f} | {y:.3f} | {distance:.3f} |")
        if distance > TOLERANCE:
            failures.append(f"{kind} is {distance:.3f} um from the array centre, over "
                            f"{TOLERANCE:g} um")
    return "\n".join(lines), failures


def place_nmirror(records, nets):
    """Sort nmirror's records into its unit stacks R, D, B, F and Q.

    A mirror finger has its gate on ng and a diffusion on vss, and its other diffusion meets a
    cascode on vcn. The ladder's fingers share the gate and the rail but meet no cascode, so
    they and the switches stay out of the groups. Each group holds its units' mirror and cascode
    fingers, which every unit draws alike. Returns the records of each group and the number of
    records left to the shields, the trim cell and the dummies.
    """
    ports = nets.ports(NMIRROR_PORTS)

    def net(name):
        root = nets.root(name)
        return ports.get(root, root)

    mirrors, cascodes, shields, rest = {}, [], {}, 0
    for record in records:
        gate = net(record.gate)
        first, second = (net(name) for name in record.terminals)
        if gate == "ng" and "vss" in (first, second) and {first, second} != {"vss"}:
            inner = second if first == "vss" else first
            mirrors.setdefault(inner, []).append(record)
        elif gate == "vcn":
            cascodes.append((record, first, second))
        elif gate == "pgd" and "pgd" in (first, second):
            shields.setdefault(second if first == "pgd" else first, []).append(record)
        else:
            rest += 1

    units = {}
    for record, first, second in cascodes:
        inner = [name for name in (first, second) if name in mirrors]
        if len(inner) != 1:
            raise _unplaced([record], f"is a cascode on vcn between {first} and {second}, with "
                            "no single mirror net")
        drain = second if first == inner[0] else first
        if drain not in NMIRROR_GROUPS:
            if drain not in shields:
                raise _unplaced([record], f"is a cascode on vcn into {drain}, which is neither "
                                "a port of a group nor a shield to pgd")
            drain = "pgd"
        units.setdefault(inner[0], (drain, []))[1].append(record)
    # ladder fingers and shields
    rest += sum(len(fingers) for inner, fingers in mirrors.items() if inner not in units)
    rest += sum(len(fingers) for fingers in shields.values())

    groups = {kind: [] for kind in NMIRROR_UNITS}
    counts, shapes = {kind: 0 for kind in NMIRROR_UNITS}, set()
    for inner, (drain, stack) in units.items():
        kind = NMIRROR_GROUPS[drain]
        groups[kind] += mirrors[inner] + stack
        counts[kind] += 1
        shapes.add((len(mirrors[inner]), len(stack),
                    tuple(sorted({(round(r.w, 6), round(r.l, 6)) for r in mirrors[inner]})),
                    tuple(sorted({(round(r.w, 6), round(r.l, 6)) for r in stack}))))
    wrong = [f"{kind} has {counts[kind]} of {count}"
             for kind, count in NMIRROR_UNITS.items() if counts[kind] != count]
    if wrong:
        raise CheckError("wrong unit count" + ("s" if len(wrong) > 1 else "") + ": "
                         + ", ".join(wrong))
    if len(shapes) != 1:
        raise CheckError("unit stacks are not drawn alike: " + "; ".join(
            f"{m} mirror and {c} cascode records" for m, c, _, _ in sorted(shapes)))
    return groups, rest


def report_nmirror(path):
    """Return the printed table and the failures of nmirror's extraction.

    The reference and the diode sinks set the source's current between them, so they must share
    a centroid. B, F and Q feed bias diodes, where a small offset only moves a bias, and are shown.
    """
    records, nets = read_extraction(path, "nmirror")
    groups, rest = place_nmirror(records, nets)
    everything = [record for kind in groups for record in groups[kind]]
    centre = _point(everything)
    lines = [f"unit centre ({centre[0]:.3f}, {centre[1]:.3f}) um over {len(everything)} records "
             f"of the unit stacks, {rest} records of shields, trim cell and dummies left out",
             "",
             "| group | units | x (um) | y (um) | distance (um) |",
             "|---|---|---|---|---|"]
    offset = {kind: _point(group) - centre for kind, group in groups.items()}
    for kind, (x, y) in offset.items():
        distance = math.hypot(x, y)
        x, y = (round(value, 3) + 0.0 for value in (x, y))
        lines.append(f"| {kind} | {NMIRROR_UNITS[kind]} | {x:.3f} | {y:.3f} | {distance:.3f} |")
    apart = math.hypot(*(offset["R"] - offset["D"]))
    lines += ["", f"R and D are {apart:.3f} um apart"]
    failures = []
    if apart > TOLERANCE:
        failures.append(f"R and D do not share a centroid, they are {apart:.3f} um apart, over "
                        f"{TOLERANCE:g} um")
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.centroid")
    parser.add_argument("--block", choices=sorted(MODEL), default="pcore")
    parser.add_argument("extraction")
    arguments = parser.parse_args(argv)
    try:
        if arguments.block == "pcore":
            table, failures = report(arguments.extraction)
        else:
            table, failures = report_nmirror(arguments.extraction)
    except CheckError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    print(table)
    if failures:
        print("centroid: " + "; ".join(failures), file=sys.stderr)
        return 1
    if arguments.block == "pcore":
        print(f"every group within {TOLERANCE:g} um of the array centre")
    else:
        print(f"R and D within {TOLERANCE:g} um of each other")
    return 0


if __name__ == "__main__":
    sys.exit(main())
