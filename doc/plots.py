#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet curves from the sign-off run's logs
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
FIGURE  = re.compile(r"^([a-z][a-z0-9_]*) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
SIZE    = (5.0, 3.4)
DPI     = 110


class LogError(Exception):
    pass


def figures(run, bench, corner):
    """The name = number lines of one bench run, as a dictionary."""
    folder = run / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise LogError(f"no log of {bench} at {corner} in {folder}")
    values = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def need(values, name, where):
    if name not in values:
        raise LogError(f"{name} is missing from {where}")
    return values[name]


def plain_ticks(axes, xticks, xlabels):
    """Label a log axis at the points drawn, without minor labels."""
    axes.set_xticks(xticks)
    axes.set_xticklabels(xlabels)
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    low, high = axes.dataLim.y0, axes.dataLim.y1
    if axes.get_yscale() == "log":
        # A log axis may hold one major tick or none, so the y ticks are set
        # at 1, 2 and 5 of each decade, or at every whole step of the decade
        # where those are too few.
        decades = range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
        for mantissas in ((1, 2, 5), range(1, 10)):
            ticks = [m * 10 ** e for e in decades for m in mantissas if low <= m * 10 ** e <= high]
            if len(ticks) >= 3:
                break
        axes.set_yticks(ticks)


def finish(axes, path, note):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    axes.figure.tight_layout(rect=(0, 0.03, 1, 1))
    axes.figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(axes.figure)
    print(f"wrote {path}")

# ---------------------------------------------------------------------------
# Delay against overdrive
# ---------------------------------------------------------------------------

def overdrive_delay(run, out, note):
    overdrives = [2, 5, 10, 20, 50]
    axes = plt.figure(figsize=SIZE).add_subplot()
    for index, corner in enumerate(CORNERS):
        values = figures(run, "model", corner)
        colour = f"C{index}"
        for source, style in (("tran", "-"), ("model", "--")):
            delays = [max(need(values, f"{source}_{edge}_{mv}mv_ns", f"model at {corner}")
                          for edge in ("rise", "fall")) for mv in overdrives]
            label = f"{corner}, {'transistors' if source == 'tran' else 'model'}"
            axes.loglog(overdrives, delays, style, color=colour, marker="o", markersize=3,
                        label=label)
    plain_ticks(axes, overdrives, [str(mv) for mv in overdrives])
    axes.set_xlabel("overdrive beyond the trip (mV)")
    axes.set_ylabel("delay, slower edge (ns)")
    axes.set_title("Delay against overdrive", fontsize=10)
    axes.legend(fontsize=5, ncol=2)
    finish(axes, out / "overdrive_delay.png", note)

# ---------------------------------------------------------------------------
# Trim transfer
# ---------------------------------------------------------------------------

def trim_transfer(run, out, note):
    codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    axes = plt.figure(figsize=SIZE).add_subplot()
    for corner in CORNERS:
        values = figures(run, "trimrange", corner)
        trips = [need(values, f"trip{code}_mv", f"trimrange at {corner}") for code in codes]
        axes.plot(codes, trips, marker="o", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point, INP - INN (mV)")
    axes.set_title("Trim transfer", fontsize=10)
    axes.legend(fontsize=7)
    finish(axes, out / "trim_transfer.png", note)

# ---------------------------------------------------------------------------
# Delay against source resistance
# ---------------------------------------------------------------------------

def source_delay(run, out, note):
    resistances = [("10k", 10e3), ("30k", 30e3), ("100k", 100e3), ("300k", 300e3), ("1meg", 1e6)]
    values = figures(run, "source", "typ")
    delays = [need(values, f"delay_{name}_ns", "source at typ") for name, _ in resistances]
    cin = need(values, "cin_ff", "source at typ")
    axes = plt.figure(figsize=SIZE).add_subplot()
    axes.loglog([value for _, value in resistances], delays, marker="o", markersize=3,
                label="transistors, typ")
    plain_ticks(axes, [value for _, value in resistances], [name for name, _ in resistances])
    axes.set_xlabel("source resistance in each input (Ohm)")
    axes.set_ylabel("delay at 10 mV overdrive (ns)")
    axes.set_title(f"Delay against source resistance (input {cin:.0f} fF at 1 MHz)", fontsize=10)
    axes.legend(fontsize=7)
    finish(axes, out / "source_delay.png", note)

# ---------------------------------------------------------------------------
# Ripple margin against overdrive
# ---------------------------------------------------------------------------

def ripple_overdrive(run, out, note):
    overdrives = [200, 500, 1000, 2000, 5000]
    axes = plt.figure(figsize=SIZE).add_subplot()
    for corner in CORNERS:
        values = figures(run, "rippleod", corner)
        margins = [need(values, f"margin_{uv}uv_mv", f"rippleod at {corner}") for uv in overdrives]
        axes.semilogx([uv / 1000 for uv in overdrives], margins, marker="o", markersize=3,
                      label=corner)
    axes.axhline(0, color="0.3", linewidth=0.8)
    plain_ticks(axes, [uv / 1000 for uv in overdrives], [f"{uv / 1000:g}" for uv in overdrives])
    axes.set_xlabel("overdrive beyond the trip (mV)")
    axes.set_ylabel("OUT distance from mid-rail (mV)")
    axes.set_title("Output under 100 mV, 25 MHz supply ripple", fontsize=10)
    axes.legend(fontsize=7)
    finish(axes, out / "ripple_overdrive.png", note)

# ---------------------------------------------------------------------------
# Hysteresis trips against setting
# ---------------------------------------------------------------------------

def hysteresis_trips(run, out, note):
    settings = ["00", "01", "10", "11"]
    axes = plt.figure(figsize=SIZE).add_subplot()
    for index, corner in enumerate(CORNERS):
        values = figures(run, "hysteresis", corner)
        where = f"hysteresis at {corner}"
        rising = [need(values, f"trip_up_{name}_mv", where) for name in settings]
        falling = [need(values, f"trip_down_{name}_mv", where) for name in settings]
        colour = f"C{index}"
        axes.plot(settings, rising, marker="^", markersize=4, color=colour, label=corner)
        axes.plot(settings, falling, marker="v", markersize=4, color=colour, linestyle="--")
    axes.set_xlabel("HYST[1:0]")
    axes.set_ylabel("trip point, INP - INN (mV)")
    axes.set_title("Rising (solid) and falling (dashed) trips, code 32", fontsize=10)
    axes.legend(fontsize=7)
    finish(axes, out / "hysteresis_trips.png", note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "riobulkcomp"),
                        help="folder of a signoff run of signoff/riobulkcomp.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    note = "signoff run signoff/riobulkcomp.toml, extracted preamp and trim DAC"

    try:
        overdrive_delay(run, out, note)
        trim_transfer(run, out, note)
        source_delay(run, out, note)
        ripple_overdrive(run, out, note)
        hysteresis_trips(run, out, note)
    except LogError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
