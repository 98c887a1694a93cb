"""Command bench of the model: block simulations, fits, and the model against the transistors."""
import argparse
import json
import os
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .data import DataError, read_meta, read_table
from .model import (DIODE_UNITS, ModelError, Parameters, agreement_percent, fit_noise,
                    fit_off_current, fit_trim_step, fit_unit_ratio, unit_cell)

ROOT = Path(__file__).resolve().parent.parent
SWEEP_STEP = 0.01
WINDOW_LOW = 0.1
RANGE_LEVEL = {"low": 0, "high": 1}

# the code whose diode-stack current gives the trim step, one leg of the ladder
TRIM_CODE = 16
TRIM_BITS = 6

# ngspice goes on after these, so we look for them in its log
FAILURE_SIGNS = ("simulation interrupted", "aborted", "not available or has zero length",
                 "no such vector", "no such variable")

PREAMBLE = """\
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
"""

CONTROL_START = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-6 abstol=1e-14
"""

# the whole source's pins, as every bench drives them
PINS = """\
vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 dc {vdd} ac 1
venable enable 0 1
xreference supply_ref enable reference_out 0 reference
vreference reference_out iref 0

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k
{trim_pins}
* second output off and left open, as in every bench of the single output
vsecond second_drive 0 0
renb second_drive enb 1k
rswap second_drive swap 1k
* The latch starts in the state that the range pin forces, as in every bench.
.param high_range=0
"""

NMOS_DECK = """\
dayexcite model NMOS stage
{preamble}
{pins}
* the NMOS stage loaded with its real next stages, the diode stack and bias diodes measured
xnmirror iref iref vcn pg vcp feed 0 vdd {trim_gates} vcq nmirror
xnbias vcn feed iref vdd 0 nbias
xpcore vdd diode_top pg pgh bias_top out 0 pgb pghb steer_top vcs vcx outb pcore
vdiode diode_top pg 0
vbias bias_top vcp 0
vsteer steer_top vcq 0
xcontrol range pd vdd 0 iref vcn pg pgh vcp {trim_inputs} {trim_gates} enb swap pgb pghb vcq vcs vcx outb control
vout out 0 1.0
.nodeset v(xcontrol.pass_gate)={{vdd}} v(xcontrol.pullup_gate)=0
.nodeset v(xcontrol.pgb_pass_gate)={{vdd}} v(xcontrol.pgb_pullup_gate)=0 v(xcontrol.pghb_pass_gate)={{vdd}} v(xcontrol.pghb_pullup_gate)=0
.nodeset v(xcontrol.vcs_pass_gate)=0 v(xcontrol.vcs_pullup_gate)={{vdd}} v(xcontrol.vcx_pass_gate)={{vdd}} v(xcontrol.vcx_pullup_gate)=0

btemperature temperature 0 v=temper

{control}
let diode_zero = 0
let diode_trimmed = 0
let reading = 0
* An operating point can end in ngspice's transient fallback, which stops before the release
* delay ends and lands up to 0.05% off, and after a change of code it can end 1% off. Each
* reading is therefore the second point of a short sweep of the output, which Newton reaches
* from the first.
dc vout 0.999 1.0 0.001
* A dead operating point would fit the model to a source that is off, so we void the run.
* Only a dead or runaway state voids it, so a lost unit shows as a disagreement.
let iout = i(vout)[1]
if (iout < live_low_min) | (iout > live_low_max)
  echo "Error: low range output $&iout A at 1.0 V, the source is dead or running away"
end
{readings}
let diode_zero = i(vdiode)[1]

* diode-stack current at the trim code
{trim_alter}
dc vout 0.999 1.0 0.001
let diode_trimmed = i(vdiode)[1]
let iout = i(vout)[1]
if (iout lt live_low_min) | (iout gt live_low_max)
  echo "Error: low range output $&iout A at 1.0 V with code {trim_code}, the source is dead or running away"
end
echo "trim_code {trim_code}" >> nmos.meta
echo "diode_current_zero $&diode_zero" >> nmos.meta
echo "diode_current_trimmed $&diode_trimmed" >> nmos.meta
.endc
.end
"""

UNIT_DECK = """\
dayexcite model unit cell
{preamble}
vdd vdd 0 {{vdd}}

* diode stack and both cascode biases fed the currents that the NMOS stage gives them
idiode pg 0 {diode_current:.9g}
vdiode diode_top pg 0
ibias vcp 0 {bias_current:.9g}
vbias bias_top vcp 0
isteer vcq 0 {steer_current:.9g}

* H gates at vdd, as control parks them in the low range, and set B off with its pin at vss,
* where control's shunt holds it
xdut vdd diode_top pg vdd bias_top out 0 vdd vdd vcq vcq vdd 0 pcore
vout out 0 1.0

{control}
op
echo "pg $&v(pg)" > unit.meta
echo "vcp $&v(vcp)" >> unit.meta
echo "vcq $&v(vcq)" >> unit.meta
echo "diode_current $&i(vdiode)" >> unit.meta
dc vout {low} {top:.6g} {step}
let iout = i(vout)
wrdata unit_live.dat iout
.endc
.end
"""

OFF_DECK = """\
dayexcite model off unit
{preamble}
vdd vdd 0 {{vdd}}

* every gate at vdd, the diode stack's drains held where they work and the biases fed as before
vdiode diode_top 0 {pg:.9g}
ibias vcp 0 {bias_current:.9g}
vbias bias_top vcp 0
isteer vcq 0 {steer_current:.9g}
xdut vdd diode_top vdd vdd bias_top out 0 vdd vdd vcq vcq vdd 0 pcore
vout out 0 1.0

{control}
dc vout {low} {top:.6g} {step}
let iout = i(vout)
wrdata unit_off.dat iout
.endc
.end
"""

WHOLE_DECK = """\
dayexcite model transistor sweep
{preamble}
.include {root}/benches/wired.spice
{pins}
xdut vdd 0 iref out range pd {trim_inputs} outb enb swap dayexcite
vout out 0 1.0
hsense sense 0 vout 1
.nodeset v(xdut.xcontrol.pass_gate)={{vdd*(1 - high_range)}} v(xdut.xcontrol.pullup_gate)={{vdd*high_range}}
.nodeset v(xdut.xcontrol.pgb_pass_gate)={{vdd}} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={{vdd}} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={{vdd}} v(xdut.xcontrol.vcx_pass_gate)={{vdd}} v(xdut.xcontrol.vcx_pullup_gate)=0

{control}
alterparam high_range={level}
reset
option numdgt=8
option reltol=1e-6 abstol=1e-14
* The sweep starts one step below the window. Its first point can end in ngspice's transient
* fallback, which stops before the release delay ends and lands up to 0.05% off, and the
* agreement reads the window only.
dc vout {start:.6g} {top:.6g} {step}
meas dc iout_reference find i(vout) at=1.0
if (iout_reference < live_{range_name}_min) | (iout_reference > live_{range_name}_max)
  echo "Error: {range_name} range output $&iout_reference A at 1.0 V, the source is dead or running away"
end
let iout = i(vout)
wrdata whole_{range_name}.dat iout

* output current noise as the noiseless sense voltage, 1 V per A
op
noise v(sense) vsupply_ref dec 10 0.1 1e5
setplot noise1
wrdata noise_{range_name}.dat onoise_spectrum
.endc
.end
"""


class BenchError(RuntimeError):
    """A block simulation or its results failed."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def simulate(folder, name, text):
    """Write a deck and run it, and fail on any ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(run.stdout)
    errors = [line for line in run.stdout.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or any(sign in line.lower() for sign in FAILURE_SIGNS)]
    if run.returncode != 0 or errors:
        raise BenchError(f"{name}.sp: ngspice exit {run.returncode}"
                         + (f", {errors[0].strip()}" if errors else "") + f", see {name}.log")
    return run.stdout


# what the NMOS stage writes into nmos.meta, each from the second point of its sweep
NMOS_READINGS = [("temperature_c", "v(temperature)"), ("supply_v", "v(vdd)"),
                 ("iref_current", "i(vreference)"), ("diode_current", "i(vdiode)"),
                 ("bias_current", "i(vbias)"), ("steer_current", "i(vsteer)"),
                 ("pg", "v(pg)"), ("vcp", "v(vcp)"), ("vcq", "v(vcq)"),
                 ("vcn", "v(vcn)"), ("iref", "v(iref)")]


def nmos_readings():
    """The first reading starts nmos.meta afresh, the others append to it."""
    return "\n".join(f"let reading = {vector}[1]\n"
                     f"echo \"{key} $&reading\" {'>' if n == 0 else '>>'} nmos.meta"
                     for n, (key, vector) in enumerate(NMOS_READINGS))


def trim_netlist(supply):
    """Pin sources at code 0, the nets between control and nmirror, and the alter lines that
    set TRIM_CODE."""
    bits = range(TRIM_BITS - 1, -1, -1)
    pins = "".join(f"vtrim{bit} trim{bit}_drive 0 0\nrtrim{bit} trim{bit}_drive trim{bit} 1k\n"
                   for bit in bits)
    pattern = TRIM_CODE % (1 << TRIM_BITS)
    alter = "\n".join(f"alter vtrim{bit} dc = {supply if pattern >> bit & 1 else 0}"
                       for bit in bits)
    return {"trim_pins": pins, "trim_alter": alter, "trim_code": TRIM_CODE,
            "trim_inputs": " ".join(f"trim{bit}" for bit in bits),
            "trim_gates": " ".join(f"steer{bit} dump{bit}" for bit in bits)}


def sweep(path):
    table = read_table(path)
    return table[table.scale], table["iout"]


def run(folder, header, netlist, supply):
    """Run the block simulations and the transistor sweep of one corner into folder."""
    top = supply - 0.8
    common = {"header": header, "netlist": netlist, "root": ROOT, "control": CONTROL_START,
              "low": WINDOW_LOW, "start": WINDOW_LOW - SWEEP_STEP, "top": top, "step": SWEEP_STEP}
    common["preamble"] = PREAMBLE.format(**common)
    trim = trim_netlist(supply)
    common.update(trim_inputs=trim["trim_inputs"])
    pins = PINS.replace("{trim_pins}", trim["trim_pins"])

    # NMOS stage
    simulate(folder, "nmos", NMOS_DECK.format(pins=pins, readings=nmos_readings(),
                                              trim_gates=trim["trim_gates"],
                                              trim_alter=trim["trim_alter"],
                                              trim_code=trim["trim_code"], **common))
    nmos = read_meta(folder / "nmos.meta")
    diode_current, bias_current, steer_current, pg = (
        nmos.number(key) for key in ("diode_current", "bias_current", "steer_current", "pg"))

    # pcore unit cell, live and off
    simulate(folder, "unit", UNIT_DECK.format(diode_current=diode_current,
                                              bias_current=bias_current,
                                              steer_current=steer_current, **common))
    simulate(folder, "off", OFF_DECK.format(pg=pg, bias_current=bias_current,
                                            steer_current=steer_current, **common))

    # transistor sweep and noise of the whole source
    for range_name, level in RANGE_LEVEL.items():
        simulate(folder, f"whole_{range_name}", WHOLE_DECK.format(
            pins=pins, level=level, range_name=range_name, **common))


def fit(folder, corner, supply):
    """Fit the model to the block results in folder."""
    nmos = read_meta(folder / "nmos.meta")
    unit = read_meta(folder / "unit.meta")
    bias = {key: nmos.number(key) for key in ("pg", "vcp", "vcn", "iref")}
    for key in ("pg", "vcp", "vcq"):
        if abs(unit.number(key) - nmos.number(key)) > 1e-3:
            raise BenchError(f"unit cell {key} {unit.number(key):.6f} V is not the whole "
                             f"source's {nmos.number(key):.6f} V")
    volts, array_low = sweep(folder / "unit_live.dat")
    off_volts, array_off = sweep(folder / "unit_off.dat")
    if volts.shape != off_volts.shape or not np.allclose(volts, off_volts):
        raise BenchError("unit cell sweeps of unequal points")
    ratio, off = unit_cell(volts, array_low, array_off, unit.number("diode_current"))

    noise = {}
    for range_name in RANGE_LEVEL:
        table = read_table(folder / f"noise_{range_name}.dat")
        noise[range_name] = fit_noise(table[table.scale], table["onoise_spectrum"] ** 2)

    iref_current = nmos.number("iref_current")
    parameters = Parameters(
        corner=corner, supply_v=nmos.number("supply_v"),
        temperature_c=nmos.number("temperature_c"), window=(WINDOW_LOW, round(supply - 0.8, 6)),
        iref_current=iref_current,
        nmos_gain=nmos.number("diode_current") / DIODE_UNITS / iref_current,
        trim_step=fit_trim_step(nmos.number("trim_code"), nmos.number("diode_current_zero"),
                                nmos.number("diode_current_trimmed")),
        unit_ratio=fit_unit_ratio(volts, ratio), off_current=fit_off_current(volts, off),
        bias=bias, noise=noise)
    parameters.check()
    return parameters


def agreement(folder, parameters):
    """Largest model error against the transistor sweep of each range, in %."""
    return {range_name: agreement_percent(parameters, range_name,
                                          *sweep(folder / f"whole_{range_name}.dat"))
            for range_name in RANGE_LEVEL}


def report(parameters, agreement_of):
    p = parameters
    lines = [
        f"temperature_c = {p.temperature_c:.6g}",
        f"supply_v = {p.supply_v:.6g}",
        f"iref_current_ua = {p.iref_current * 1e6:.7g}",
        f"nmos_gain = {p.nmos_gain:.7g}",
        f"trim_step_pct = {p.trim_step * 100:.5g}",
        f"unit_ratio = {p.unit_ratio[0]:.7g}",
        f"unit_conductance_ppm_per_v = {p.unit_ratio[1] * 1e6:.5g}",
        f"off_current_na = {p.off_current[0] * 1e9:.5g}",
        f"pg_v = {p.bias['pg']:.6g}",
        f"vcp_v = {p.bias['vcp']:.6g}",
        f"vcn_v = {p.bias['vcn']:.6g}",
    ]
    for range_name in RANGE_LEVEL:
        terms = p.noise[range_name]
        lines.append(f"noise_white_{range_name}_pa = {np.sqrt(terms['white']) * 1e12:.5g}")
        corner = ((terms["flicker"] / terms["white"]) ** (1 / terms["exponent"])
                  if terms["white"] > 0 else float("inf"))
        lines.append(f"noise_corner_{range_name}_hz = {corner:.5g}")
        lines.append(f"noise_exponent_{range_name} = {terms['exponent']:.4g}")
    lines += [f"agree_{range_name}_pct = {agreement_of[range_name]:.5g}"
              for range_name in RANGE_LEVEL]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayexcite.model_bench")
    parser.add_argument("--show", nargs="+", type=Path, metavar="MODEL_JSON",
                        help="print fitted parameter files instead of running the bench")
    arguments = parser.parse_args(argv)
    if arguments.show:
        try:
            for path in arguments.show:
                parameters = Parameters.load(path)
                print(f"parameters {parameters.corner}: {json.dumps(asdict(parameters))}")
        except ModelError as error:
            sys.exit(f"model: {error}")
        return
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        supply = float(settings["SIGNOFF_VDD"])
        run(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], supply)
        parameters = fit(folder, settings["SIGNOFF_CORNER"], supply)
        parameters.save(folder / "model.json")
        figures = report(parameters, agreement(folder, parameters))
    except (BenchError, DataError, ModelError, ValueError) as error:
        sys.exit(f"model: {error}")
    print(figures)


if __name__ == "__main__":
    main()
