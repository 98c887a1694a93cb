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


def test_stability_top_level_carries_the_same_wire_loads():
    # The stability bench rebuilds the top level with its joins open, so its wire loads are a copy.
    top = wire_loads(ROOT / "benches" / "wired.spice")
    bench = wire_loads(ROOT / "benches" / "stability.sp")
    assert top and bench == {name: ("0" if ref == "vss" else ref, value)
                             for name, (ref, value) in top.items()}


def test_pcore_netlist_is_what_its_generator_writes(tmp_path):
    script = ROOT / "spice" / "pcore.py"
    copy = tmp_path / "pcore.py"
    copy.write_text(script.read_text())
    (tmp_path / "pcore.plan").write_text((ROOT / "spice" / "pcore.plan").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "pcore.spice").read_text() == (ROOT / "spice" / "pcore.spice").read_text()


def elements(path):
    """The element lines of a netlist, without comments, blank lines and wire loads."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*") and not line.startswith("cw_"):
            lines.append(" ".join(line.split()))
    return lines


def test_the_benches_top_level_is_the_ip_netlist_with_wire_loads():
    ip = ROOT / "spice" / "dayexcite.spice"
    wired = ROOT / "benches" / "wired.spice"
    assert not wire_loads(ip)
    assert wire_loads(wired)
    assert elements(wired) == elements(ip)
