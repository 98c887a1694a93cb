import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
SEQUENCE = CASES / "control_sequence.sp"
HANDOVER = CASES / "control_handover.sp"
LOAD = CASES / "control_load.sp"
RELEASE = CASES / "control_release.sp"
SECOND = CASES / "control_second.sp"
SECOND_HANDOVER = CASES / "control_second_handover.sp"
SEQUENCE_COLUMNS = [
    "time", "v(vdd)", "v(range)", "v(pd)", "v(pg)", "v(pgh)", "v(vcp)", "v(ng)", "v(vcn)",
    "pass_drain", "pullup_drain", "pg_pullup_drain", "vcp_pullup_drain", "ng_pulldown_drain", "vcn_pulldown_drain",
]
HANDOVER_COLUMNS = [
    "time", "v(vdd)", "v(falling)", "v(rising)", "falling_pass", "falling_pullup", "rising_pass", "rising_pullup",
]
RELEASE_COLUMNS = ["time", "v(vdd)", "v(pd)", "v(vcn)", "v(pg)", "pg_pullup_drain"]
SECOND_PINS = ["v(pd)", "v(range)", "v(enb)", "v(swap)"]
SECOND_COLUMNS = ["time", "v(vdd)"] + SECOND_PINS + [
    "v(pg)", "v(pgb)", "v(pghb)", "v(vcq)", "v(vcs)", "v(vcx)", "v(outb)", "outb_shunt_drain",
]
# the pairs that each block of the handover deck moves
SECOND_BLOCKS = {
    "enb_rising": ["pgb", "pghb", "vcs", "vcx"],
    "enb_falling": ["pgb", "pghb", "vcs", "vcx"],
    "swap_rising": ["vcs", "vcx"],
    "swap_falling": ["vcs", "vcx"],
}
SECOND_HANDOVER_COLUMNS = (
    ["time", "v(vdd)"] + [f"v({block}_{block.split('_')[0]})" for block in SECOND_BLOCKS]
    + [f"{block}_{pair}_{switch}" for block, pairs in SECOND_BLOCKS.items() for pair in pairs for switch in ["pass", "pullup"]]
    + [f"v(x{block}.{pair}_{switch}_gate)" for block, pairs in SECOND_BLOCKS.items() for pair in pairs for switch in ["pass", "pullup"]]
)
# process, supply and temperature of the five corners
CORNERS = {
    "tt": ("mos_tt", 3.3, 27),
    "slow_cold": ("mos_ss", 3.0, -40),
    "slow_hot": ("mos_ss", 3.0, 125),
    "fast_cold": ("mos_ff", 3.6, -40),
    "fast_hot": ("mos_ff", 3.6, 125),
}

# limits
RAIL_MARGIN = 0.1
# also set B's gates and the steering nets from the net that each follows
PGH_ERROR = 5e-3
# A steering net at vdd only has to hold its cascodes off, whose sources sit 0.2 V to 0.3 V
# below vdd. Its weak pull-up leaves it up to 31 mV low at slow_hot against the off pass
# switch's leakage.
STEERING_OFF = 50e-3
OFF_CURRENT = 1e-9
PG_DISTURBANCE = 50e-3
SETTLE_FRACTION = 0.01
SETTLE_TIME = 1e-6
SAMPLE_LEAD = 100e-9
# Set B's leakage stand-in puts about 100 nA into outb while the shunt is on.
OUTB_HELD = 10e-3
# A tenth of the pair's rotated mismatch row on the low range (0.01% of 20 uA). The shunt sits
# on outb alone, so rotation does not take its leakage out.
SHUNT_LEAKAGE = 0.2e-9
# above the detector's trip at every corner and below the stand-in's 1.2 V
VCN_UP = 0.9
# The NMOS side settles within 0.35 us of vcn passing the detector.
HOLD_TIME = 0.5e-6

POWER_DOWN_SWITCHES = ["pg_pullup_drain", "vcp_pullup_drain", "ng_pulldown_drain", "vcn_pulldown_drain"]
OFF_SWITCHES = {
    "power-down": ["pass_drain"],
    "low": ["pass_drain"] + POWER_DOWN_SWITCHES,
    "high": ["pullup_drain"] + POWER_DOWN_SWITCHES,
}


class SimulationError(RuntimeError):
    pass


def set_line(lines, prefix, line):
    hits = [number for number, text in enumerate(lines) if text.startswith(prefix)]
    if len(hits) != 1:
        raise SimulationError(f"expected one line starting with {prefix!r}, found {len(hits)}")
    lines[hits[0]] = line


def prepare(deck, workdir, process, supply, temperature):
    lines = deck.read_text().splitlines()
    # The copy runs from the work folder, so its includes get full paths.
    for number, text in enumerate(lines):
        if text.startswith(".include "):
            lines[number] = f'.include "{(deck.parent / text.split(maxsplit=1)[1]).resolve()}"'
    if process is not None:
        set_line(lines, ".lib cornerMOShv.lib ", f".lib cornerMOShv.lib {process}")
    if temperature is not None:
        set_line(lines, ".temp ", f".temp {temperature}")
    if supply is not None:
        set_line(lines, ".param supply=", f".param supply={supply}")
    (workdir / deck.name).write_text("\n".join(lines) + "\n")


def simulate(deck, columns, workdir, process=None, supply=None, temperature=None):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on the path")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", workdir / ".spiceinit")
    prepare(deck, workdir, process, supply, temperature)

    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=workdir, env=dict(os.environ, PDK="ihp-sg13g2"),
        capture_output=True, text=True, timeout=300,
    )
    log = result.stdout + result.stderr
    log_path = workdir / f"{deck.stem}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SimulationError("ngspice reported: " + " | ".join(errors[:5]))
    return load(workdir / f"{deck.stem}.txt", columns)


def load(path, columns):
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != columns:
            raise SimulationError(f"unexpected columns in {path.name}: {header}")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(columns) or rows.shape[0] < 100:
        raise SimulationError(f"{path.name} holds {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path.name} holds values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise SimulationError(f"time in {path.name} is not increasing")
    return {name: rows[:, index] for index, name in enumerate(columns)}


def load_capacitance(name):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    pattern = re.compile(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)([fpn])\s*$", re.IGNORECASE)
    hits = [hit for hit in map(pattern.match, LOAD.read_text().splitlines()) if hit]
    if len(hits) != 1:
        raise SimulationError(f"expected one capacitor {name} in {LOAD.name}, found {len(hits)}")
    return float(hits[0].group(1)) * scale[hits[0].group(2).lower()]


def crossings(time, signal, level):
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found


def observe_sequence(wave):
    time = wave["time"]
    half = 0.5 * wave["v(vdd)"][0]

    def at(name, moment):
        return float(np.interp(moment, time, wave[name]))

    pd_edges = crossings(time, wave["v(pd)"], half)
    range_edges = crossings(time, wave["v(range)"], half)
    # The deck releases power-down once, and steps range down, up and down again.
    if [rising for _, rising in pd_edges] != [False] or [rising for _, rising in range_edges] != [False, True, False]:
        raise SimulationError(f"unexpected input sequence: pd {pd_edges}, range {range_edges}")
    samples = sorted(moment - SAMPLE_LEAD for moment, _ in pd_edges + range_edges) + [float(time[-1])]

    states = []
    for moment in samples:
        if at("v(pd)", moment) > half:
            kind = "power-down"
        elif at("v(range)", moment) > half:
            kind = "high"
        else:
            kind = "low"
        states.append({"kind": kind, "time": moment, "levels": {name: at(name, moment) for name in SEQUENCE_COLUMNS[1:]}})

    pg_load = load_capacitance("Cpg")
    pgh_load = load_capacitance("Cpgh")
    edges = []
    for moment, rising in range_edges:
        if at("v(pd)", moment) > half:
            continue
        end = min(sample for sample in samples if sample > moment)
        window = (time >= moment) & (time <= end)
        before = moment - SAMPLE_LEAD
        pg_before = at("v(pg)", before)
        # Joining pgh, which sits at vdd, to pg shares its charge, so pg may rise by that much.
        share = pgh_load / (pg_load + pgh_load) * (at("v(pgh)", before) - pg_before) if rising else 0.0
        final = at("v(pgh)", end)
        outside = np.nonzero(window & (np.abs(wave["v(pgh)"] - final) > SETTLE_FRACTION * abs(final)))[0]
        edges.append({
            "rising": rising,
            "time": moment,
            "pg_disturbance": float(np.max(np.abs(wave["v(pg)"][window] - pg_before))),
            "pg_share": share,
            "pgh_final": final,
            "settle": float(time[outside[-1]] - moment) if outside.size else 0.0,
        })
    return {"states": states, "edges": edges}


def observe_handover(wave):
    time = wave["time"]
    half = 0.5 * wave["v(vdd)"][0]
    observed = {}
    for block, rising in [("falling", False), ("rising", True)]:
        edges = crossings(time, wave[f"v({block})"], half)
        if [direction for _, direction in edges] != [rising]:
            raise SimulationError(f"unexpected input on the {block} block: {edges}")
        both = np.minimum(np.abs(wave[f"{block}_pass"]), np.abs(wave[f"{block}_pullup"]))
        worst = int(np.argmax(both))
        observed[block] = {"overlap": float(both[worst]), "delay": float(time[worst] - edges[0][0])}
    return observed


def observe_release(wave):
    time = wave["time"]
    vdd = wave["v(vdd)"][0]
    pd_edges = crossings(time, wave["v(pd)"], 0.5 * vdd)
    vcn_edges = crossings(time, wave["v(vcn)"], VCN_UP)
    # The deck releases power-down once, and the stand-in vcn rises once after that.
    if [rising for _, rising in pd_edges] != [False] or [rising for _, rising in vcn_edges] != [True]:
        raise SimulationError(f"unexpected input sequence: pd {pd_edges}, vcn {vcn_edges}")
    vcn_up = vcn_edges[0][0]
    if vcn_up < pd_edges[0][0]:
        raise SimulationError(f"vcn rises at {vcn_up * 1e6:.2f} us, before the release")
    held = time <= vcn_up
    falls = [moment for moment, rising in crossings(time, wave["v(pg)"], vdd - RAIL_MARGIN) if not rising]
    return {
        "vcn_up": vcn_up,
        "pg_lowest_held": float(np.min(wave["v(pg)"][held])),
        "vdd": vdd,
        "pg_released": falls[0] if falls else None,
        "pg_end": float(wave["v(pg)"][-1]),
        "pullup_end": float(wave["pg_pullup_drain"][-1]),
    }


def expected_sources(pd, high, enb, swap):
    """The net that each of set B's gates and each steering net follows in a state of the pins."""
    set_b = enb and not pd
    crossed = set_b and swap
    return {
        "v(pgb)": "v(pg)" if set_b else "v(vdd)",
        "v(pghb)": "v(pg)" if set_b and high else "v(vdd)",
        "v(vcs)": "v(vcq)" if not pd and not crossed else "v(vdd)",
        "v(vcx)": "v(vcq)" if crossed else "v(vdd)",
    }


def observe_second(wave):
    time = wave["time"]
    half = 0.5 * wave["v(vdd)"][0]
    edges = sorted(moment for pin in SECOND_PINS for moment, _ in crossings(time, wave[pin], half))
    # Pins that change together cross half supply within a few ns of each other.
    moments = [moment for index, moment in enumerate(edges) if index == 0 or moment - edges[index - 1] > SAMPLE_LEAD]
    samples = [moment - SAMPLE_LEAD for moment in moments] + [float(time[-1])]
    states = []
    for moment in samples:
        levels = {name: float(np.interp(moment, time, wave[name])) for name in SECOND_COLUMNS[1:]}
        pd, high, enb, swap = (levels[pin] > half for pin in SECOND_PINS)
        states.append({"time": moment, "pd": pd, "high": high, "enb": enb, "swap": swap, "levels": levels})
    # The deck counts once through every state of the four pins.
    seen = {(state["pd"], state["high"], state["enb"], state["swap"]) for state in states}
    if len(states) != 16 or len(seen) != 16:
        raise SimulationError(f"expected 16 different states of pd, range, enb and swap, found {len(seen)} in {len(states)}")
    return states


def observe_second_handover(wave):
    time = wave["time"]
    half = 0.5 * wave["v(vdd)"][0]
    observed = {}
    for block, pairs in SECOND_BLOCKS.items():
        pin, direction = block.split("_")
        edges = crossings(time, wave[f"v({block}_{pin})"], half)
        if [rising for _, rising in edges] != [direction == "rising"]:
            raise SimulationError(f"unexpected input on the {block} block: {edges}")
        for pair in pairs:
            passing = np.abs(wave[f"{block}_{pair}_pass"])
            pulling = np.abs(wave[f"{block}_{pair}_pullup"])
            # Both gates of each pair must swing once, the other way from each other.
            swings = [crossings(time, wave[f"v(x{block}.{pair}_{switch}_gate)"], half) for switch in ["pass", "pullup"]]
            if [len(swing) for swing in swings] != [1, 1] or swings[0][0][1] == swings[1][0][1]:
                raise SimulationError(f"the {pair} switches do not hand over on the {block} block: {swings}")
            both = np.minimum(passing, pulling)
            worst = int(np.argmax(both))
            observed[(block, pair)] = {"overlap": float(both[worst]), "delay": float(time[worst] - edges[0][0])}
    return observed


# The thirteen runs take minutes one after the other, so they all start at once on their own
# cores. Each ngspice run keeps to one thread.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {
        "sequence": (SEQUENCE, SEQUENCE_COLUMNS, tmp_path_factory.mktemp("sequence"), None),
        "handover": (HANDOVER, HANDOVER_COLUMNS, tmp_path_factory.mktemp("handover"), None),
        "release": (RELEASE, RELEASE_COLUMNS, tmp_path_factory.mktemp("release"), None),
    }
    for corner in CORNERS:
        jobs[("second", corner)] = (SECOND, SECOND_COLUMNS,
                                    tmp_path_factory.mktemp(f"second_{corner}"), corner)
        jobs[("second_handover", corner)] = (SECOND_HANDOVER, SECOND_HANDOVER_COLUMNS,
                                             tmp_path_factory.mktemp(f"second_handover_{corner}"),
                                             corner)

    def run(job):
        deck, columns, folder, corner = job
        try:
            return simulate(deck, columns, folder, *(CORNERS[corner] if corner else ()))
        except SimulationError as error:
            return error

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(zip(jobs, pool.map(run, jobs.values())))


def result(runs, key):
    if isinstance(runs[key], SimulationError):
        pytest.fail(str(runs[key]))
    return runs[key]


@pytest.fixture(scope="module")
def sequence(runs):
    return observe_sequence(result(runs, "sequence"))


@pytest.fixture(scope="module")
def handover(runs):
    return observe_handover(result(runs, "handover"))


@pytest.fixture(scope="module")
def release(runs):
    return observe_release(result(runs, "release"))


@pytest.fixture(scope="module", params=list(CORNERS))
def second(request, runs):
    return observe_second(result(runs, ("second", request.param)))


@pytest.fixture(scope="module", params=list(CORNERS))
def second_handover(request, runs):
    return observe_second_handover(result(runs, ("second_handover", request.param)))


def states_of(sequence, kind):
    found = [state for state in sequence["states"] if state["kind"] == kind]
    assert found, f"the sequence has no {kind} state"
    return found


def test_power_down_levels(sequence):
    for state in states_of(sequence, "power-down"):
        levels = state["levels"]
        vdd = levels["v(vdd)"]
        for name in ["v(pg)", "v(pgh)", "v(vcp)"]:
            assert levels[name] >= vdd - RAIL_MARGIN, f"{name} at {levels[name]:.4f} V, vdd {vdd:.4f} V"
        for name in ["v(ng)", "v(vcn)"]:
            assert levels[name] <= RAIL_MARGIN, f"{name} at {levels[name]:.4f} V"


def test_low_range_levels(sequence):
    for state in states_of(sequence, "low"):
        error = state["levels"]["v(pgh)"] - state["levels"]["v(vdd)"]
        assert abs(error) <= PGH_ERROR, f"pgh {error * 1e3:.2f} mV from vdd at {state['time'] * 1e6:.2f} us"


def test_high_range_levels(sequence):
    for state in states_of(sequence, "high"):
        error = state["levels"]["v(pgh)"] - state["levels"]["v(pg)"]
        assert abs(error) <= PGH_ERROR, f"pgh {error * 1e3:.2f} mV from pg at {state['time'] * 1e6:.2f} us"


def test_off_switches_leak_little(sequence):
    for state in sequence["states"]:
        for name in OFF_SWITCHES[state["kind"]]:
            current = state["levels"][name]
            assert abs(current) < OFF_CURRENT, f"{name} {current:.3e} A in {state['kind']} at {state['time'] * 1e6:.2f} us"


@pytest.mark.parametrize("block", ["falling", "rising"])
def test_range_switches_never_both_conduct(handover, block):
    # A switch that carries more than the off-current limit counts as conducting.
    observed = handover[block]
    assert observed["overlap"] < OFF_CURRENT, (
        f"both range switches carry {observed['overlap']:.3e} A, {observed['delay'] * 1e9:.2f} ns after the {block} edge"
    )


def test_range_edges_hold_pg(sequence):
    edges = sequence["edges"]
    assert [edge["rising"] for edge in edges] == [True, False]
    for edge in edges:
        limit = edge["pg_share"] + PG_DISTURBANCE
        assert edge["pg_disturbance"] < limit, (
            f"pg moves {edge['pg_disturbance'] * 1e3:.1f} mV at {edge['time'] * 1e6:.2f} us, limit {limit * 1e3:.1f} mV"
        )


def test_pgh_settles(sequence):
    edges = sequence["edges"]
    assert [edge["rising"] for edge in edges] == [True, False]
    for edge in edges:
        assert edge["settle"] < SETTLE_TIME, f"pgh settles in {edge['settle'] * 1e9:.0f} ns after {edge['time'] * 1e6:.2f} us"


def test_pg_held_while_vcn_is_low(release):
    limit = release["vdd"] - RAIL_MARGIN
    assert release["pg_lowest_held"] >= limit, (
        f"pg falls to {release['pg_lowest_held']:.4f} V before vcn is up at {release['vcn_up'] * 1e6:.2f} us"
    )


def test_pg_hold_outlasts_vcn(release):
    assert release["pg_released"] is not None, f"pg is never released, it ends at {release['pg_end']:.4f} V"
    hold = release["pg_released"] - release["vcn_up"]
    assert hold >= HOLD_TIME, f"pg is released {hold * 1e9:.0f} ns after vcn is up"


def test_pg_pullup_off_once_released(release):
    current = release["pullup_end"]
    assert abs(current) < OFF_CURRENT, f"pg pull-up carries {current:.3e} A at the end"


def describe(state):
    pins = ", ".join(f"{pin} {'high' if state[key] else 'low'}"
                     for pin, key in [("pd", "pd"), ("range", "high"), ("enb", "enb"), ("swap", "swap")])
    return f"{pins} at {state['time'] * 1e6:.2f} us"


def followed(states, nets):
    misses = []
    for state in states:
        levels = state["levels"]
        sources = expected_sources(state["pd"], state["high"], state["enb"], state["swap"])
        for net in nets:
            error = levels[net] - levels[sources[net]]
            allowed = STEERING_OFF if net in ("v(vcs)", "v(vcx)") and sources[net] == "v(vdd)" else PGH_ERROR
            if abs(error) > allowed:
                misses.append(f"{net} {error * 1e3:.2f} mV from {sources[net]} with {describe(state)}")
    return misses


def test_set_b_gates_follow_enb_and_range(second):
    misses = followed(second, ["v(pgb)", "v(pghb)"])
    assert not misses, "; ".join(misses)


def test_steering_nets_follow_enb_and_swap(second):
    misses = followed(second, ["v(vcs)", "v(vcx)"])
    assert not misses, "; ".join(misses)


def test_swap_ignored_while_enb_is_low(second):
    chosen = [state for state in second if not state["enb"] and not state["pd"]]
    assert {state["swap"] for state in chosen} == {False, True}
    misses = followed(chosen, ["v(vcs)", "v(vcx)"])
    assert not misses, "; ".join(misses)


def test_steering_nets_at_vdd_in_power_down(second):
    chosen = [state for state in second if state["pd"]]
    assert {(state["enb"], state["swap"]) for state in chosen} == {(False, False), (False, True), (True, False), (True, True)}
    misses = followed(chosen, ["v(vcs)", "v(vcx)"])
    assert not misses, "; ".join(misses)


def test_shunt_holds_outb_while_enb_is_low(second):
    misses = [f"outb at {state['levels']['v(outb)'] * 1e3:.2f} mV with {describe(state)}"
              for state in second if not state["enb"] and abs(state["levels"]["v(outb)"]) > OUTB_HELD]
    assert not misses, "; ".join(misses)


def test_shunt_leaks_little_while_enb_is_high(second):
    misses = [f"shunt carries {state['levels']['outb_shunt_drain']:.3e} A with outb at {state['levels']['v(outb)']:.3f} V "
              f"and {describe(state)}"
              for state in second if state["enb"] and abs(state["levels"]["outb_shunt_drain"]) > SHUNT_LEAKAGE]
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("block,pair", [(block, pair) for block, pairs in SECOND_BLOCKS.items() for pair in pairs])
def test_second_switches_never_both_conduct(second_handover, block, pair):
    observed = second_handover[(block, pair)]
    assert observed["overlap"] < OFF_CURRENT, (
        f"both {pair} switches carry {observed['overlap']:.3e} A, {observed['delay'] * 1e9:.2f} ns after the {block} edge"
    )


def report(sequence, handover, release, second, second_handover):
    print("state       time/us  vdd/V   pg/V    pgh/V   vcp/V   ng/V    vcn/V")
    for state in sequence["states"]:
        levels = state["levels"]
        print(
            f"{state['kind']:<11} {state['time'] * 1e6:6.2f}  "
            + "  ".join(f"{levels[name]:6.4f}" for name in ["v(vdd)", "v(pg)", "v(pgh)", "v(vcp)", "v(ng)", "v(vcn)"])
        )
    for state in sequence["states"]:
        print(f"{state['kind']:<11} {state['time'] * 1e6:6.2f}  off currents/A  "
              + "  ".join(f"{name} {state['levels'][name]:.2e}" for name in OFF_SWITCHES[state["kind"]]))
    for edge in sequence["edges"]:
        print(
            f"range {'rise' if edge['rising'] else 'fall'} at {edge['time'] * 1e6:.2f} us: "
            f"pg moves {edge['pg_disturbance'] * 1e3:.1f} mV (charge share {edge['pg_share'] * 1e3:.1f} mV), "
            f"pgh settles in {edge['settle'] * 1e9:.0f} ns to {edge['pgh_final']:.4f} V"
        )
    for block, observed in handover.items():
        print(f"{block} handover: smaller switch current at most {observed['overlap']:.3e} A")
    released = release["pg_released"]
    print(f"release: vcn up at {release['vcn_up'] * 1e6:.2f} us, pg at least {release['pg_lowest_held']:.4f} V until then, "
          + (f"released {(released - release['vcn_up']) * 1e9:.0f} ns later" if released is not None else "never released"))
    print("pd range enb swap  time/us  pg/V    pgb/V   pghb/V  vcq/V   vcs/V   vcx/V   outb/V   shunt/A")
    for state in second:
        levels = state["levels"]
        print(
            "  ".join(f"{int(state[key])}" for key in ["pd", "high", "enb", "swap"])
            + f"     {state['time'] * 1e6:6.2f}  "
            + "  ".join(f"{levels[name]:6.4f}" for name in ["v(pg)", "v(pgb)", "v(pghb)", "v(vcq)", "v(vcs)", "v(vcx)", "v(outb)"])
            + f"  {levels['outb_shunt_drain']:.2e}"
        )
    for (block, pair), observed in second_handover.items():
        print(f"{block} {pair} handover: smaller switch current at most {observed['overlap']:.3e} A")


if __name__ == "__main__":
    # corner run by hand, for example: test_control.py mos_ss 3.0 -40 /tmp/control_ss
    process, supply, temperature, workdir = sys.argv[1:5]
    report(
        observe_sequence(simulate(SEQUENCE, SEQUENCE_COLUMNS, Path(workdir) / "sequence", process, supply, temperature)),
        observe_handover(simulate(HANDOVER, HANDOVER_COLUMNS, Path(workdir) / "handover", process, supply, temperature)),
        observe_release(simulate(RELEASE, RELEASE_COLUMNS, Path(workdir) / "release", process, supply, temperature)),
        observe_second(simulate(SECOND, SECOND_COLUMNS, Path(workdir) / "second", process, supply, temperature)),
        observe_second_handover(simulate(
            SECOND_HANDOVER, SECOND_HANDOVER_COLUMNS, Path(workdir) / "second_handover", process, supply, temperature)),
    )
