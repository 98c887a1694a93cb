"""Print the figures of one bench run as name = number lines."""
import argparse
import functools
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, read_meta, read_table
from .measure import (headroom, overshoot_percent, phase_margin, settle_time, span_percent,
                      tian_loop_gain, value_at)


def _scale(table, name):
    if table.scale != name:
        raise DataError(f"{table.path}: scale is {table.scale!r}, expected {name!r}")
    return table[name]


def compliance(folder):
    """Return the compliance figures of iout against output voltage in compliance_low.dat
    and compliance_high.dat.

    We read supply, nominal_low, nominal_high, window_low, window_top, reference_voltage and
    tolerance from compliance.meta.
    """
    @functools.cache
    def meta():
        return read_meta(folder / "compliance.meta")

    def number(key):
        return meta().number(key)

    # The deck voids its run when the current at 1.0 V lies outside the function window,
    # so we do not check the current against its nominal again here.
    @functools.cache
    def sweep(range_name):
        table = read_table(folder / f"compliance_{range_name}.dat")
        return table[table.scale], table["iout"]

    def span(range_name):
        return span_percent(*sweep(range_name), number("window_low"), number("window_top"),
                            number(f"nominal_{range_name}"))

    def room(range_name):
        return headroom(*sweep(range_name), number("supply"), number("reference_voltage"),
                        number("tolerance"))

    def ratio():
        low, high = (value_at(*sweep(range_name), number("reference_voltage"))
                     for range_name in ("low", "high"))
        if low == 0:
            raise ValueError("low-range current at the reference voltage is zero")
        return high / low

    return {"span_low_pct": lambda: span("low"), "span_high_pct": lambda: span("high"),
            "headroom_low_v": lambda: room("low"), "headroom_high_v": lambda: room("high"),
            "ratio": ratio}


def array(folder):
    """Return the low range span of pcore alone, from array_low.dat and array.meta
    (nominal_low, window_low and window_top)."""
    def span():
        meta = read_meta(folder / "array.meta")
        table = read_table(folder / "array_low.dat")
        return span_percent(table[table.scale], table["iout"], meta.number("window_low"),
                            meta.number("window_top"), meta.number("nominal_low"))

    return {"span_low_pct": span}


def window(folder):
    """Return each pin's spread over the window with the other pin at 1.0 V, and the spread of
    out while outb crosses the window.

    window_PIN_RANGE.dat holds the swept pin's current and the held pin's current against the
    swept pin's voltage, for PIN a (out swept) and b (outb swept). We read nominal_low,
    nominal_high, window_low and window_top from window.meta.
    """
    @functools.cache
    def meta():
        return read_meta(folder / "window.meta")

    @functools.cache
    def sweep(pin, range_name):
        return read_table(folder / f"window_{pin}_{range_name}.dat")

    def spread(pin, range_name, column):
        table = sweep(pin, range_name)
        return span_percent(table[table.scale], table[column], meta().number("window_low"),
                            meta().number("window_top"), meta().number(f"nominal_{range_name}"))

    figures = {}
    for range_name in ("low", "high"):
        for pin in ("a", "b"):
            figures[f"span_{pin}_{range_name}_pct"] = functools.partial(
                spread, pin, range_name, "swept")
        figures[f"crosstalk_{range_name}_pct"] = functools.partial(spread, "b", range_name, "held")
    figures["crosstalk_pct"] = lambda: max(spread("b", range_name, "held")
                                           for range_name in ("low", "high"))
    return figures


def _segments(folder, bench):
    """Map each segment of bench.meta to a call that returns its settling time in us.

    The calls measure vout of bench.dat with the band and window of bench.meta.
    """
    meta = read_meta(folder / f"{bench}.meta")
    table = read_table(folder / f"{bench}.dat")
    time, vout = _scale(table, "time"), table["vout"]
    band, window = meta.number("band"), meta.number("window")
    segments = {}
    for name, start, stop, nominal in meta.rows("segment", (str, float, float, float)):
        if name in segments:
            raise DataError(f"{meta.path}: segment {name!r} given twice")
        segments[name] = functools.partial(settle_time, time, vout, start, stop, nominal,
                                           band, window)
    return {name: lambda segment=segment: 1e6 * segment() for name, segment in segments.items()}


def settle(folder):
    """Return the settling times of vout against time in settle.dat.

    We read band, window and a line segment NAME START STOP NOMINAL for each of up and down
    from settle.meta.
    """
    @functools.cache
    def segments():
        return _segments(folder, "settle")

    def segment(name):
        if name not in segments():
            raise DataError(f"{folder / 'settle.meta'}: no segment {name!r}")
        return segments()[name]()

    return {"up_us": lambda: segment("up"), "down_us": lambda: segment("down")}


def startup(folder):
    """Return the longest settling time over the segments of startup.meta, which we read
    from startup.dat as for the settle bench."""
    def slowest():
        return max(segment() for segment in _segments(folder, "startup").values())

    return {"start_us": slowest}


RELEASE_RANGES = ("high", "low")
RELEASE_SIGNALS = ("iout", "vout")


def release(folder):
    """Return the overshoot and settling time of the pin current iout and of the load
    voltage vout against time in release.dat, for the release in each range.

    We read band, window and a line segment RANGE SIGNAL START STOP NOMINAL for each range
    and signal from release.meta.
    """
    @functools.cache
    def segments():
        meta = read_meta(folder / "release.meta")
        table = read_table(folder / "release.dat")
        time = _scale(table, "time")
        found = {}
        for range_name, signal, start, stop, nominal in meta.rows(
                "segment", (str, str, float, float, float)):
            if (range_name, signal) in found:
                raise DataError(f"{meta.path}: segment {range_name} {signal} given twice")
            if range_name not in RELEASE_RANGES or signal not in RELEASE_SIGNALS:
                raise DataError(f"{meta.path}: unknown segment {range_name} {signal}")
            found[range_name, signal] = (time, table[signal], start, stop, nominal,
                                         meta.number("band"), meta.number("window"))
        missing = [f"{range_name} {signal}" for range_name in RELEASE_RANGES
                   for signal in RELEASE_SIGNALS if (range_name, signal) not in found]
        if missing:
            raise DataError(f"{meta.path}: no segment {', '.join(missing)}")
        return found

    def overshoot(range_name, signal):
        return overshoot_percent(*segments()[range_name, signal])

    def settling(range_name, signal):
        return 1e6 * settle_time(*segments()[range_name, signal])

    figures = {}
    for range_name in RELEASE_RANGES:
        for signal in RELEASE_SIGNALS:
            figures[f"{signal}_overshoot_{range_name}_pct"] = functools.partial(
                overshoot, range_name, signal)
            figures[f"{signal}_settle_{range_name}_us"] = functools.partial(
                settling, range_name, signal)
    return figures


SWAP_PINS = {"out": ("vout", "iout"), "outb": ("voutb", "ioutb")}


def swap(folder):
    """Return the slowest settling of both pins' voltages and the largest overshoot of their
    currents after the swap edges.

    swap_RANGE.dat holds vout, voutb, iout and ioutb against time, and swap.meta holds band,
    window and a line segment RANGE EDGE START STOP VOLTAGE CURRENT for each edge, with the
    nominal voltage and current of each pin.
    """
    @functools.cache
    def segments():
        meta = read_meta(folder / "swap.meta")
        found = []
        seen = set()
        for range_name, edge, start, stop, voltage, current in meta.rows(
                "segment", (str, str, float, float, float, float)):
            if (range_name, edge) in seen:
                raise DataError(f"{meta.path}: segment {range_name} {edge} given twice")
            seen.add((range_name, edge))
            table = read_table(folder / f"swap_{range_name}.dat")
            time = _scale(table, "time")
            for pin, (volts, amperes) in SWAP_PINS.items():
                found.append(((time, table[volts], start, stop, voltage, meta.number("band"),
                               meta.number("window")),
                              (time, table[amperes], start, stop, current, meta.number("band"),
                               meta.number("window"))))
        if not found:
            raise DataError(f"{meta.path}: no segment")
        return found

    return {"swap_us": lambda: 1e6 * max(settle_time(*voltage) for voltage, _ in segments()),
            "overshoot_pct": lambda: max(overshoot_percent(*current)
                                         for _, current in segments())}


def _case_margin(folder, name, voltage_file, current_file):
    voltage_run = read_table(folder / voltage_file)
    current_run = read_table(folder / current_file)
    f = _scale(voltage_run, "frequency")
    f_current = _scale(current_run, "frequency")
    if f.shape != f_current.shape or not np.allclose(f, f_current, rtol=1e-9, atol=0):
        raise DataError(f"case {name}: {voltage_file} and {current_file} have different "
                        "frequencies")
    try:
        return phase_margin(f, tian_loop_gain(voltage_run["vx"], voltage_run["ix"],
                                              current_run["vx"], current_run["ix"]))
    except ValueError as e:
        raise ValueError(f"case {name}: {e}") from None


def stability(folder):
    """Return the smallest phase margin over the lines case NAME VOLTAGE_FILE CURRENT_FILE
    of stability.meta.

    Each file holds frequency, vx = v(X) and ix = i(vprobe) of one probe run, placed as
    tian_loop_gain describes.
    """
    def worst():
        cases = read_meta(folder / "stability.meta").rows("case", (str, str, str))
        names = [case[0] for case in cases]
        if len(set(names)) != len(names):
            raise DataError(f"{folder / 'stability.meta'}: a case name is given twice")
        return min(_case_margin(folder, *case) for case in cases)

    return {"pm_deg": worst}


BENCHES = {"array": array, "compliance": compliance, "window": window, "settle": settle,
           "startup": startup, "stability": stability, "release": release, "swap": swap}


def fail(reason, status=1):
    print(f"post: {' '.join(str(reason).split())}", file=sys.stderr)
    sys.exit(status)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message, 2)


def main(argv=None):
    """Print each figure of a bench that we can compute from the files of its run folder.

    If any figure fails we leave it out and exit with status 1 and a one-line reason on
    stderr.
    """
    parser = _Parser(prog="python3 -m dayexcite.post", description=__doc__.strip())
    parser.add_argument("bench", help=" | ".join(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.bench not in BENCHES:
        fail(f"unknown bench {args.bench!r} (known: {', '.join(BENCHES)})", 2)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder: set SIGNOFF_DIR or give --dir", 2)
    folder = Path(folder)
    if not folder.is_dir():
        fail(f"run folder {folder} does not exist")

    errors = []
    for name, figure in BENCHES[args.bench](folder).items():
        try:
            value = float(figure())
        except Exception as e:  # every failure becomes a one-line reason
            errors.append(f"{name}: {e}")
            continue
        print(f"{name} = {value:.6g}")
    if errors:
        fail(f"{args.bench}: " + "; ".join(errors))


if __name__ == "__main__":
    main()
