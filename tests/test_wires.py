import shutil
from pathlib import Path

import pytest

from dayexcite.wires import NETS, WireError, loads, main, wired

CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = {block: CASES / f"wires_{block}.spice" for block in ("nmirror", "nbias", "pcore", "control")}


def test_each_load_is_the_assembly_less_the_blocks_own():
    result = loads(CASES / "wires_top.spice", BLOCKS, CASES / "wires_ip.spice")
    assert set(result) == set(NETS)
    for net, (top, own, load) in result.items():
        assert load == pytest.approx(1e-15, abs=1e-21), net
    # pg joins nmirror's pgd, pcore's pgd and pg, and control's pg; pcore's 3 fF between its
    # pg and pgd ports lies inside the joined net and counts for neither
    assert result["pg"][1] == pytest.approx(40e-15)
    assert result["iref"][1] == pytest.approx(40e-15)


def test_the_benches_top_level_names_its_run_on_every_load(tmp_path):
    result = loads(CASES / "wires_top.spice", BLOCKS, CASES / "wires_ip.spice")
    text = wired(CASES / "wires_ip.spice", result, "the made-up run")
    lines = [line for line in text.splitlines() if line.startswith("cw_")]
    assert len(lines) == len(NETS) == 25
    assert all(line.endswith("; the made-up run") for line in lines)
    assert "cw_pgh pgh vdd 1.00f" in text and "cw_dump0 dump0 vss 1.00f" in text
    assert "cw_vcq vcq vdd 1.00f" in text and "cw_outb outb vss 1.00f" in text
    assert text.splitlines()[-1] == ".ends dayexcite"
    # the loads once, in their own subcircuit, which the top level instantiates
    ports = "vdd vss " + " ".join(NETS)
    assert f".subckt wire_loads {ports}" in text
    assert f"xwire_loads {ports} wire_loads" in text.split(".subckt dayexcite")[1]
    assert text.index(".ends wire_loads") < text.index(".subckt dayexcite")


def test_a_load_on_a_net_of_three_blocks():
    # vcq joins nmirror, pcore and control, 10 fF each, and the assembly adds 1 fF
    result = loads(CASES / "wires_top.spice", BLOCKS, CASES / "wires_ip.spice")
    assert result["vcq"] == pytest.approx((31e-15, 30e-15, 1e-15))


def test_a_load_below_the_blocks_own_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text((CASES / "wires_top.spice").read_text().replace("Cw18 pgh vss 2.1e-14",
                                                                     "Cw18 pgh vss 1.9e-14"))
    with pytest.raises(WireError, match="net pgh: 19.00 fF in the assembly is less than the "
                       "blocks' own 20.00 fF"):
        loads(top, BLOCKS, CASES / "wires_ip.spice")


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("Cw4 feed", "Cw4 feed vss"), "capacitance"),
    (lambda text: text.replace(".subckt dayexcite", ".subckt other"), "no subcircuit dayexcite"),
    (lambda text: text.replace("Cw19 out vss 1.1e-14\n", ""), "no capacitance on net out"),
])
def test_a_garbled_top_fails(spoil, message, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(spoil((CASES / "wires_top.spice").read_text()))
    with pytest.raises(WireError, match=message):
        loads(top, BLOCKS, CASES / "wires_ip.spice")


def test_command_fails_without_a_block(tmp_path, capsys):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    for block, path in BLOCKS.items():
        if block != "nbias":
            shutil.copy(path, blocks / f"{block}.spice")
    status = main(["--top", str(CASES / "wires_top.spice"), "--blocks", str(blocks / "{block}.spice"),
                   "--netlist", str(CASES / "wires_ip.spice"), "--run", "x",
                   "--output", str(tmp_path / "wired.spice")])
    assert status == 1 and "nbias.spice: no such file" in capsys.readouterr().err
    assert not (tmp_path / "wired.spice").exists()


def test_command_writes_from_a_pattern_of_block_paths(tmp_path, capsys):
    for block, path in BLOCKS.items():
        folder = tmp_path / block / "netlists"
        folder.mkdir(parents=True)
        shutil.copy(path, folder / f"{block}.spice")
    output = tmp_path / "built" / "wired.spice"
    status = main(["--top", str(CASES / "wires_top.spice"),
                   "--blocks", str(tmp_path / "{block}" / "netlists" / "{block}.spice"),
                   "--netlist", str(CASES / "wires_ip.spice"), "--run", "the made-up run",
                   "--output", str(output)])
    assert status == 0 and "| vcq | 31.00 | 30.00 | 1.00 |" in capsys.readouterr().out
    assert "Written by python3 -m dayexcite.wires from the made-up run." in output.read_text()


def test_command_needs_a_block_pattern(tmp_path):
    with pytest.raises(SystemExit):
        main(["--top", str(CASES / "wires_top.spice"), "--blocks", str(tmp_path),
              "--netlist", str(CASES / "wires_ip.spice"), "--run", "x",
              "--output", str(tmp_path / "wired.spice")])


def test_a_net_named_by_a_block_label_is_the_ip_net_of_that_port(tmp_path):
    # Magic's own extraction of the assembly names vcn by nbias's label and pgd's net by
    # nmirror's, which join the IP nets vcn and pg
    top = tmp_path / "top.spice"
    top.write_text((CASES / "wires_top.spice").read_text()
                   .replace("Cw1 vcn vss", "Cw1 xnbias.vcn vss")
                   .replace("Cw2 pg vss", "Cw2 xnmirror.pgd vss"))
    result = loads(top, BLOCKS, CASES / "wires_ip.spice")
    assert result["vcn"] == pytest.approx((31e-15, 30e-15, 1e-15))
    assert result["pg"][0] == pytest.approx(41e-15)


@pytest.mark.parametrize("top_ff, passes", [(998, True), (994, False)])
def test_a_large_net_may_lose_a_share_of_its_capacitance(tmp_path, top_ff, passes):
    # pcore's out at 1000 fF: down to 0.5 fF and 0.5% of it, 5.5 fF, a negative load reads zero
    blocks = dict(BLOCKS)
    blocks["pcore"] = tmp_path / "pcore.spice"
    blocks["pcore"].write_text(BLOCKS["pcore"].read_text().replace("Cw5 out vss 1e-14", "Cw5 out vss 1e-12"))
    top = tmp_path / "top.spice"
    top.write_text((CASES / "wires_top.spice").read_text()
                   .replace("Cw19 out vss 1.1e-14", f"Cw19 out vss {top_ff}e-15"))
    if passes:
        assert loads(top, blocks, CASES / "wires_ip.spice")["out"][2] == 0.0
    else:
        with pytest.raises(WireError, match="net out"):
            loads(top, blocks, CASES / "wires_ip.spice")
