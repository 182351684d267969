"""Datasheet curves from the run folders of a signoff run.

usage: python datasheet_plots.py OUTDIR RUNS...

Each RUNS is the spec folder of a signoff run (build/signoff/livewake_ldo/spec after make check,
or build/signoff/livewake_ldo.sim.BENCH/spec after signoff sim); a bench is read from the first
folder that holds it. Every curve is read from the files that the benches write beside their
logs, so a bench that has not run leaves its plot out and is named on stderr; a file that is
there but cannot be read stops the script.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_cold": "tab:green", "sf_cold": "tab:purple"}


# READING
def read_columns(path):
    """Columns of a wrdata file with vector names, or of an ngspice print table."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SystemExit(f"{path}: empty")
    if lines[0][0] == "Index" or any(line[0] == "Index" for line in lines[:4]):
        start = next(i for i, line in enumerate(lines) if line[0] == "Index")
        names = lines[start][1:]
        rows = [line[1:] for line in lines[start + 1:] if re.match(r"^\d+$", line[0])]
    else:
        names = lines[0]
        rows = lines[1:]
    try:
        values = [[float(cell) for cell in row] for row in rows]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")
    if not values or any(len(row) != len(names) for row in values):
        raise SystemExit(f"{path}: rows do not match the header {names}")
    return {name: [row[i] for row in values] for i, name in enumerate(names)}


def runs(roots, bench, filename):
    """(run name, columns) for every run of a bench that wrote the file, from the first root."""
    for root in roots:
        paths = sorted(glob.glob(os.path.join(root, bench, "*", filename)))
        if paths:
            print(f"{bench}: {os.path.join(root, bench)}")
            return [(os.path.basename(os.path.dirname(path)), read_columns(path))
                    for path in paths]
    print(f"no {filename} of {bench} in {' '.join(roots)}: plot left out", file=sys.stderr)
    return []


def corner_of(run):
    for corner in sorted(CORNER_ORDER, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner
    return run


def column(columns, prefix):
    for name, values in columns.items():
        if name.startswith(prefix):
            return values
    raise SystemExit(f"no column {prefix} in {list(columns)}")


def save(figure, outdir, name):
    figure.tight_layout()
    path = os.path.join(outdir, name)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# VOUT OVER TEMPERATURE
def plot_temperature(roots, outdir):
    found = runs(roots, "pvt", "pvt_temperature.txt")
    if not found:
        return
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for run, columns in found:
        temperature = column(columns, "temperatures")
        vout = [1000 * (v - 1.2) for v in column(columns, "vout_light")]
        if "sample" in run:
            axis.plot(temperature, vout, color="grey", linewidth=0.7, alpha=0.7)
        elif "vdd_1.62" in run:
            corner = corner_of(run)
            axis.plot(temperature, vout, color=COLOURS.get(corner, "black"), linewidth=1.6,
                      label=corner)
    axis.axhline(30, color="red", linestyle=":")
    axis.axhline(-30, color="red", linestyle=":")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VOUT - 1.200 V (mV), 0.1 mA")
    axis.set_title("Trimmed at 27 C: corners at 1.62 V, mismatch samples in grey (tt)")
    axis.set_ylim(-35, 35)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, outdir, "vout_temperature.png")


# WAKE AND LOAD STEP
def plot_transient(roots, outdir, bench, filename, name, title, window_us):
    found = runs(roots, bench, filename)
    if not found:
        return
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for run, columns in found:
        if "sample" in run or "fclk" in run:
            continue
        corner = corner_of(run)
        time = [1e6 * t for t in column(columns, "time")]
        axis.plot(time, column(columns, "v(vout)"), color=COLOURS.get(corner, "black"),
                  linewidth=1.0, label=corner)
    axis.set_xlim(*window_us)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(title)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, outdir, name)


# LOOP GAIN
def plot_loop(roots, outdir):
    found = runs(roots, "loop", "loop_gain.txt")
    if not found:
        return
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for run, columns in found:
        if "temp" in run or "vdd" in run:
            continue
        corner = corner_of(run)
        style = "-" if "100u" in run else "--"
        load = "0.1 mA" if "100u" in run else "2 mA"
        frequency = column(columns, "frequency")
        gain.semilogx(frequency, column(columns, "loop_db"), style,
                      color=COLOURS.get(corner, "black"), linewidth=1.0,
                      label=f"{corner}, {load}")
        phase.semilogx(frequency, column(columns, "loop_phase"), style,
                       color=COLOURS.get(corner, "black"), linewidth=1.0)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-135, color="red", linestyle=":", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-40, 100)
    phase.set_ylim(-270, 0)
    gain.legend(fontsize=7, ncol=2)
    gain.grid(True, alpha=0.3)
    phase.grid(True, alpha=0.3)
    gain.set_title("Regulator loop gain, solid 0.1 mA, dashed 2 mA")
    save(figure, outdir, "loop_gain.png")


# PSRR AND NOISE
def plot_spectrum(roots, outdir, bench, filename, vector, name, title, ylabel, scale):
    found = runs(roots, bench, filename)
    if not found:
        return
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for run, columns in found:
        corner = corner_of(run)
        style = "-" if "100u" in run else "--"
        load = "0.1 mA" if "100u" in run else "2 mA"
        axis.semilogx(column(columns, "frequency"), [scale * v for v in column(columns, vector)],
                      style, color=COLOURS.get(corner, "black"), linewidth=1.0,
                      label=f"{corner}, {load}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", alpha=0.3)
    if bench == "noise":
        axis.set_yscale("log")
    save(figure, outdir, name)


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    outdir, roots = sys.argv[1], sys.argv[2:]
    for folder in roots:
        if not os.path.isdir(folder):
            raise SystemExit(f"{folder}: no such folder")
    plot_temperature(roots, outdir)
    plot_transient(roots, outdir, "enable", "enable_wave.txt", "wake.png",
                   "EN rising at 1 us, 2 mA load, CLK 3.6 MHz", (0, 20))
    plot_transient(roots, outdir, "ldstep", "ldstep_wave.txt", "load_step.png",
                   "Load 0.1 to 2 mA at 5 us and back at 26 us, 1 us edges", (3, 45))
    plot_loop(roots, outdir)
    plot_spectrum(roots, outdir, "psrr", "psrr_curve.txt", "rejection_db", "psrr.png",
                  "Supply rejection, VDD to VOUT", "PSRR (dB)", 1.0)
    plot_spectrum(roots, outdir, "noise", "noise_density.txt", "onoise_spectrum", "noise.png",
                  "Output noise density, estimate from .noise", "noise (nV/sqrt(Hz))", 1e9)


if __name__ == "__main__":
    main()
