#!/usr/bin/env python3
"""Datasheet plots from the runs of `make plots`: python3 scripts/plots.py PLOT RUN_FOLDER PNG."""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

LEVELS = {0: 0.8, 1: 1.0}
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
CORNER_ORDER = {"tt": 0, "slow": 1, "fast": 2}
RNG_STYLES = {0: "-", 1: "--"}
# a bench with RNG runs in CORNER_rng_N, one without (vi_stab) in CORNER
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_rng_(?P<rng>[01]))?$")


class PlotError(RuntimeError):
    pass


# ---- reading the runs ----

def run_record(folder):
    """The command and the commit of a run folder, as `make plots` wrote them into run.txt."""
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise PlotError(f"no {path}: the run folder was not made by make plots")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or not lines[0].startswith(("signoff sim ", "make ")):
        raise PlotError(f"{path} must hold the command of the run and its commit, one a line")
    return lines[0], lines[1]


def runs(folder, bench):
    """Every run of one bench as ((corner, rng), run folder), RNG 0 first, then tt, slow and fast;
    rng is None for a bench without RNG."""
    top = Path(folder) / "spec" / bench
    found = {}
    for path in sorted(top.glob("*")):
        match = RUN_FOLDER.match(path.name)
        if path.is_dir() and match:
            found[match["corner"], None if match["rng"] is None else int(match["rng"])] = path
    if not found:
        raise PlotError(f"no runs of {bench} under {top}")
    return sorted(found.items(), key=lambda item: (item[0][1] or 0, CORNER_ORDER.get(item[0][0], 9), item[0][0]))


def read_csv(path, columns):
    """Columns of a CSV file as floats; every row must have every column."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        table = {name: [] for name in columns}
        for number, row in enumerate(reader, start=2):
            for name in columns:
                try:
                    value = float(row[name])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise PlotError(f"{path}, line {number}: {name} is {row[name]!r}, not a number")
                table[name].append(value)
    if not table[columns[0]]:
        raise PlotError(f"{path}: no rows")
    return table


def read_wrdata(path, count):
    """A file of ngspice's wrdata: one scale and value pair for each of count vectors on each line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}: the deck's wrdata line did not run")
    scale, values = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            fields = [math.nan]
        if not all(math.isfinite(field) for field in fields):
            raise PlotError(f"{path}, line {number}: not a line of numbers: {line.strip()!r}")
        if len(fields) != 2 * count:
            raise PlotError(f"{path}, line {number}: {len(fields)} numbers, not {2 * count}")
        scale.append(fields[0])
        for index in range(count):
            values[index].append(fields[2 * index + 1])
    if len(scale) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return scale, values


def printed(run_folder, name, index=0):
    """A figure that the bench printed as 'name = number' in its log; index picks one of several."""
    for log in ("command.log", "run.log"):
        path = Path(run_folder) / log
        if path.is_file():
            matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.MULTILINE)
            if matches:
                return float(matches[index])
    raise PlotError(f"{run_folder}: the bench printed no {name}")


# ---- the figure ----

def pyplot():
    """matplotlib, loaded only to draw, so that the readers above work without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def figure(title):
    plot, axes = pyplot().subplots(figsize=(8, 5), dpi=100)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, png, sources):
    """Caption each run under the plot, then write the PNG (800 x 500 px)."""
    caption = []
    for command, commit in sources:
        caption.append(textwrap.fill(f"Run: {command} (commit {commit})", 130))
    text = "\n".join(caption)
    lines = text.count("\n") + 1
    plot.tight_layout(rect=(0, 0.035 * lines + 0.01, 1, 1))
    plot.text(0.01, 0.01, text, fontsize=7, family="monospace", va="bottom", ha="left")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(png, dpi=100)
    pyplot().close(plot)


def label(corner, rng):
    return f"{corner}, RNG {rng} ({LEVELS[rng]:.1f} V)"


# ---- the plots ----

def plot_tc(folder, png):
    """VREF against temperature after the 27 C trim, each corner with its own code."""
    plot, axes = figure("VREF after the 27 C trim, nominal devices")
    for (corner, rng), run in runs(folder, "tc"):
        sweep = read_csv(run / "tc_sweep.csv", ["temp_c", "vref_v"])
        error = [(volts / LEVELS[rng] - 1) * 100 for volts in sweep["vref_v"]]
        code, tc_ppm = printed(run, "code"), printed(run, "tc_ppm")
        axes.plot(sweep["temp_c"], error, RNG_STYLES[rng], color=CORNER_COLOURS.get(corner),
                  label=f"{label(corner, rng)}, code {code:.0f}, {tc_ppm:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF against nominal (%)")
    axes.set_xlim(-40, 125)
    axes.legend(fontsize=8)
    save(plot, png, [run_record(folder)])


def plot_trim(folder, png):
    """VREF of every trim code at 27 C, against the code's ideal level."""
    plot, axes = figure("VREF of the 32 trim codes at 27 C, typical corner")
    for (corner, rng), run in runs(folder, "trim"):
        table = read_csv(run / "trim_codes.csv", ["code", "vref_v"])
        error = [(volts / LEVELS[rng] - 1) * 100 for volts in table["vref_v"]]
        axes.plot(table["code"], error, "o" + RNG_STYLES[rng], markersize=3, color=CORNER_COLOURS.get(corner),
                  label=label(corner, rng))
    axes.plot([0, 31], [(0 - 15.5) * 0.25, (31 - 15.5) * 0.25], ":", color="grey", label="0.25 % a step about code 15.5")
    axes.set_xlabel("trim code (TRIM4..TRIM0)")
    axes.set_ylabel("VREF against nominal (%)")
    axes.set_xlim(0, 31)
    axes.legend(fontsize=8)
    save(plot, png, [run_record(folder)])


def plot_psrr(folder, png):
    """Supply rejection at VREF and at the core's top VTOP, from the psrr deck's AC sweep."""
    plot, axes = figure("Supply rejection against frequency, code 15, 100 uA and 20 pF load")
    for (corner, rng), run in runs(folder, "psrr"):
        frequency, (supply, vref, vtop) = read_wrdata(run / "psrr_ac.txt", 3)
        axes.semilogx(frequency, [s - v for s, v in zip(supply, vref)], RNG_STYLES[rng],
                      color=CORNER_COLOURS.get(corner), label=f"VREF, {label(corner, rng)}")
        axes.semilogx(frequency, [s - v for s, v in zip(supply, vtop)], RNG_STYLES[rng], color="tab:green",
                      label=f"VTOP (core top), {label(corner, rng)}")
    axes.plot([10e3], [40], "kv", label="limit at 10 kHz, 40 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=8)
    save(plot, png, [run_record(folder)])


def plot_noise(folder, png):
    """Output noise density at VREF from the noise deck's .noise sweep."""
    plot, axes = figure("Output noise density at VREF, code 15, 100 uA and 20 pF load")
    for (corner, rng), run in runs(folder, "noise"):
        frequency, (density,) = read_wrdata(run / "noise_density.txt", 1)
        total = printed(run, "vn_uvrms")
        axes.loglog(frequency, [value * 1e9 for value in density], RNG_STYLES[rng], color=CORNER_COLOURS.get(corner),
                    label=f"{label(corner, rng)}, {total:.1f} uVrms from 10 Hz to 100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.legend(fontsize=8)
    save(plot, png, [run_record(folder)])


def plot_startup(folder, png):
    """VREF and the supply against time on the 10 us supply ramp of the start-up deck."""
    plot, axes = figure("Start-up on a 10 us supply ramp, code 15, 100 uA and 20 pF load")
    for (corner, rng), run in runs(folder, "startup"):
        time, (supply, vref) = read_wrdata(run / "startup_ramp.txt", 2)
        microseconds = [value * 1e6 for value in time]
        if rng == 0:
            axes.plot(microseconds, supply, color="grey", label=f"VDD, {corner}")
        # the deck's first run is the ramp, the second a 10 ns edge from all-zero state
        settle = printed(run, "settle_us", 0)
        axes.plot(microseconds, vref, RNG_STYLES[rng], color=CORNER_COLOURS.get(corner),
                  label=f"VREF, {label(corner, rng)}, within 0.1 % after {settle:.1f} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, 500)
    axes.legend(fontsize=8, loc="lower right")
    save(plot, png, [run_record(folder)])


def plot_model_sweep(path, png):
    """The model's VREF over code and temperature (build/model/sweep.csv of make model-sweep).

    Columns code, temp_c and vref_v, and rng where both settings are in the file. A file of several
    corners is refused, since the plot has no room for them.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}: run make model-sweep first (the model's code x temperature sweep)")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        fields = reader.fieldnames or []
        corners = {row.get("corner") for row in reader} if "corner" in fields else set()
    if len(corners) > 1:
        raise PlotError(f"{path} holds the corners {', '.join(sorted(map(str, corners)))}; the plot takes one")
    columns = ["code", "temp_c", "vref_v"] + (["rng"] if "rng" in fields else [])
    table = read_csv(path, columns)
    settings = sorted(set(table["rng"])) if "rng" in table else [None]
    plt = pyplot()
    plot, axes = plt.subplots(1, len(settings), figsize=(8, 5), dpi=100, squeeze=False)
    for axis, setting in zip(axes[0], settings):
        rows = [index for index in range(len(table["code"])) if setting is None or table["rng"][index] == setting]
        for code in sorted({table["code"][index] for index in rows}):
            points = sorted((table["temp_c"][index], table["vref_v"][index]) for index in rows if table["code"][index] == code)
            axis.plot([point[0] for point in points], [point[1] for point in points], linewidth=0.8,
                      color=plt.cm.viridis(code / 31))
        where = "".join(f", {corner}" for corner in corners) + ("" if setting is None else f", RNG {setting:.0f}")
        axis.set_title(f"model, codes 0 (bottom) to 31 (top){where}", fontsize=10)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("VREF (V)")
        axis.grid(True, alpha=0.3)
    save(plot, png, [run_record(path.parent)])


def plot_vi_stab(folder, png):
    """vi's own loop gain by Tian's method, magnitude and phase, from the vi_stab deck's AC sweeps."""
    plot, (gain, phase) = pyplot().subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    gain.set_title("vi's loop gain (S3 -> MN1 -> G -> MP1 -> X3), VTOP held at 1.1155 V", fontsize=11)
    for (corner, _), run in runs(folder, "vi_stab"):
        frequency, (t_db, t_deg) = read_wrdata(run / "vi_loop.txt", 2)
        pm_deg, ugf_khz = printed(run, "pm_deg"), printed(run, "ugf_khz")
        colour = CORNER_COLOURS.get(corner)
        gain.semilogx(frequency, t_db, color=colour, label=f"{corner}: {pm_deg:.1f} deg at {ugf_khz:.0f} kHz")
        phase.semilogx(frequency, t_deg, color=colour)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-120, color="grey", linestyle=":", linewidth=0.8, label="-120 deg (60 deg of margin)")
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    phase.legend(fontsize=8)
    save(plot, png, [run_record(folder)])


PLOTS = {"tc": plot_tc, "trim": plot_trim, "psrr": plot_psrr, "noise": plot_noise, "startup": plot_startup,
         "vi_stab": plot_vi_stab, "model-sweep": plot_model_sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source", help="the run folder of signoff sim, or for model-sweep the CSV file")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        PLOTS[arguments.plot](arguments.source, arguments.png)
    except PlotError as error:
        print(f"plot {arguments.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
