"""Wire loads between the blocks, from the extraction of the assembled top and of each block."""
import argparse
import re
import sys
from pathlib import Path

BLOCKS = ("nmirror", "nbias", "pcore", "control")
TOP = "dayexcite"

# The nets between blocks, each with the rail that its load is drawn to. The PMOS gate nets
# swing with vdd, so their wire capacitance goes to vdd, as the estimates did.
NETS = {
    "iref": "vss", "vcn": "vss", "pg": "vdd", "pgh": "vdd", "vcp": "vdd", "feed": "vdd",
    "out": "vss",
    **{f"{kind}{bit}": "vss" for bit in range(5, -1, -1) for kind in ("steer", "dump")},
    "pgb": "vdd", "pghb": "vdd", "vcq": "vdd", "vcs": "vdd", "vcx": "vdd", "outb": "vss",
}
LOADS = "wire_loads"

# Magic rounds each capacitance to a few digits, and a block's fringe capacitance to the
# substrate at its edge becomes coupling to what the assembly draws beside it, so a short wire's
# load can come out slightly negative. On pcore's out, whose wire in the assembly is 0.4 fF, that
# took 1.9 fF of its 1.06 pF. Down to minus TOLERANCE plus SHARE of the blocks' own capacitance
# on the net we take the load as zero, and below it we fail.
TOLERANCE = 0.5e-15
SHARE = 0.005

CAPACITOR = re.compile(r"^[Cc]\w*\s+(\S+)\s+(\S+)\s+(\S+)")


class WireError(ValueError):
    """An extraction or netlist is missing or garbled, or a load comes out negative."""


def _number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise WireError(f"{where}: {text!r} is not a capacitance")
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        raise WireError(f"{where}: {text!r} is not a capacitance") from None


def read_subcircuit(path, name):
    """Return the ports and the capacitors (first, second, farads) of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such file")
    ports, capacitors, inside = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            match = CAPACITOR.match(line)
            if not match:
                raise WireError(f"{path}:{number}: capacitor line not read")
            first, second, value = match.groups()
            capacitors.append((first, second, _number(value, f"{path}:{number}")))
    if ports is None:
        raise WireError(f"{path}: no subcircuit {name}")
    return ports, capacitors


def instances(path):
    """Return each block's nets in the IP netlist, in the order of the block's ports."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX" and words[-1] in BLOCKS:
            found[words[-1]] = words[1:-1]
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise WireError(f"{path}: no instance of {', '.join(missing)}")
    return found


def net_capacitance(capacitors, net_of):
    """Total capacitance of each net, after mapping names; a capacitor within one net drops."""
    total = {}
    for first, second, value in capacitors:
        first, second = net_of(first), net_of(second)
        if first == second:
            continue
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
    return total


def loads(top_path, block_paths, netlist_path):
    """Return {net: (top farads, blocks' farads, load farads)} for every net between blocks.

    The assembly's extraction may name a net between blocks by one of the blocks' labels on it,
    as xnmirror.vcn, which we read as the IP net that the block's port joins.
    """
    nets_of = instances(netlist_path)
    ports_of = {block: read_subcircuit(block_paths[block], block) for block in BLOCKS}
    by_label = {}
    for block in BLOCKS:
        ports, _ = ports_of[block]
        if len(ports) != len(nets_of[block]):
            raise WireError(f"{block_paths[block]}: {len(ports)} ports, the IP netlist gives "
                            f"{block} {len(nets_of[block])}")
        by_label.update({f"x{block}.{port}": net for port, net in zip(ports, nets_of[block])})
    _, top_capacitors = read_subcircuit(top_path, TOP)
    top = net_capacitance(top_capacitors, lambda name: by_label.get(name, name))
    own = {}
    for block in BLOCKS:
        ports, capacitors = ports_of[block]
        mapping = dict(zip(ports, nets_of[block]))
        # a block's inner nets stay its own
        for net, value in net_capacitance(capacitors,
                                          lambda name: mapping.get(name, f"{block}/{name}")).items():
            own[net] = own.get(net, 0.0) + value
    result = {}
    for net in NETS:
        if net not in top:
            raise WireError(f"{top_path}: no capacitance on net {net}")
        load = top[net] - own.get(net, 0.0)
        if load < -(TOLERANCE + SHARE * own.get(net, 0.0)):
            raise WireError(f"net {net}: {top[net] * 1e15:.2f} fF in the assembly is less than "
                            f"the blocks' own {own.get(net, 0.0) * 1e15:.2f} fF")
        result[net] = (top[net], own.get(net, 0.0), max(load, 0.0))
    return result


def wired(netlist_path, result, run):
    """Return the benches' top level: the wire loads as a subcircuit of their own, for benches
    that build the top level themselves, and the IP netlist with an instance of it."""
    text = Path(netlist_path).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise WireError(f"{netlist_path}: no title comment on its first line")
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", TOP]]
    if len(ends) != 1:
        raise WireError(f"{netlist_path}: expected one .ends {TOP}")
    ports = ["vdd", "vss", *NETS]
    body = [f"cw_{net} {net} {rail} {result[net][2] * 1e15:.2f}f ; {run}"
            for net, rail in NETS.items()]
    width = max(len(line.split(";")[0]) for line in body)
    body = [f"{line.split(' ; ')[0]:<{width}}; {line.split(' ; ')[1]}" for line in body]
    head = ["* dayexcite top level with the wire loads between blocks, for the benches",
            f"* Written by python3 -m dayexcite.wires from {run}. Do not edit.",
            "",
            "* wire loads between blocks, the assembly's capacitance on each net less the blocks' own",
            f".subckt {LOADS} {' '.join(ports)}"] + body + [f".ends {LOADS}", ""]
    instance = f"x{LOADS} {' '.join(ports)} {LOADS}"
    return "\n".join(head + lines[1:ends[0]] + ["", "* wire loads", instance]
                     + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.wires")
    parser.add_argument("--top", required=True, help="extracted netlist of the assembled top")
    parser.add_argument("--blocks", required=True,
                        help="each block's extracted netlist, with {block} for its name")
    parser.add_argument("--netlist", default="spice/dayexcite.spice")
    parser.add_argument("--run", required=True, help="the extraction run, named in each line")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    if "{block}" not in arguments.blocks:
        parser.error("--blocks must name each block's netlist with {block}")
    try:
        result = loads(arguments.top,
                       {block: Path(arguments.blocks.format(block=block)) for block in BLOCKS},
                       arguments.netlist)
        text = wired(arguments.netlist, result, arguments.run)
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print("| net | assembly (fF) | blocks (fF) | load (fF) |\n|---|---|---|---|")
    for net, (top, own, load) in result.items():
        print(f"| {net} | {top * 1e15:.2f} | {own * 1e15:.2f} | {load * 1e15:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
