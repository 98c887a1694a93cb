import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def wire_loads(path):
    loads = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(cw_\w+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if match:
            name, _, reference, value = match.groups()
            loads[name] = (reference, value)
    return loads


def instances_of(path, subcircuit):
    """The node lists of every instance of subcircuit in a deck."""
    return [line.split(";")[0].split()[1:-1] for line in path.read_text().splitlines()
            if line.split(";")[0].split()[-1:] == [subcircuit] and line[:1] in "xX"]


def load_ports():
    for line in (ROOT / "benches" / "wired.spice").read_text().splitlines():
        if line.startswith(".subckt wire_loads "):
            return line.split()[2:]
    raise AssertionError("benches/wired.spice has no wire_loads subcircuit")


def test_benches_that_build_the_top_level_take_the_generated_loads():
    # The stability bench opens both diode joins and puts each load on the driving side, and
    # the share bench gives each block its own vdd port. Both take the loads that make check
    # builds, and carry no copy of their values.
    ports = load_ports()
    stability = ROOT / "benches" / "stability.sp"
    expected = ["0" if port == "vss" else "pgd" if port == "pg" else port for port in ports]
    assert instances_of(stability, "wire_loads") == [expected]
    assert instances_of(ROOT / "benches" / "share.sp", "wire_loads") == [ports]
    for bench in (stability, ROOT / "benches" / "share.sp"):
        assert not wire_loads(bench), bench
        assert ".include $ROOT/benches/wired.spice" in bench.read_text()


def test_pcore_netlist_is_what_its_generator_writes(tmp_path):
    script = ROOT / "spice" / "pcore.py"
    copy = tmp_path / "pcore.py"
    copy.write_text(script.read_text())
    (tmp_path / "pcore.plan").write_text((ROOT / "spice" / "pcore.plan").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "pcore.spice").read_text() == (ROOT / "spice" / "pcore.spice").read_text()


def elements(path, subcircuit="dayexcite"):
    """The element lines of one subcircuit of a netlist, without comments and blank lines."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        if inside and line and not line.startswith("*"):
            lines.append(" ".join(words))
        if words[:2] == [".ends", subcircuit]:
            inside = False
    return lines


def test_the_benches_top_level_is_the_ip_netlist_with_wire_loads():
    ip = ROOT / "spice" / "dayexcite.spice"
    wired = ROOT / "benches" / "wired.spice"
    assert not wire_loads(ip)
    assert len(wire_loads(wired)) == len(load_ports()) - 2
    loads = [line for line in elements(wired) if line.split()[-1] == "wire_loads"]
    assert loads == [" ".join(["xwire_loads", *load_ports(), "wire_loads"])]
    assert [line for line in elements(wired) if line not in loads] == elements(ip)
