"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.fit import two_point_residual  # noqa: E402
from measure.spectrum import RecordError, harmonic_bin, tone_metrics  # noqa: E402
from measure.waves import WaveError, read_wrdata, sample_at  # noqa: E402
from tools.datasheet_table import TableError, load_config, read_values  # noqa: E402

# record of the tb bench, as its post script reads it
PERIOD = 5e-9
READ = 4.8e-9
SKIP = 8
COUNT = 128
CYCLES = 61
FIN_MHZ = CYCLES / COUNT / PERIOD / 1e6
HARMONICS = range(2, 8)

SWEEP_HEADER = ["sweep", "fin_mhz", "amplitude_dbfs", "sfdr_db", "sndr_db", "status"]
READ_LINE = re.compile(r"^read_([pn])_(\d+\.\d+): (.*)$")
WAKE_LINE = re.compile(r"^wake: edge (\d+) held at (\S+) mV$")

# the read deck samples the pin this long before busy falls
READ_LEAD = PERIOD + 1e-9

SIZE_INCHES = (6.4, 4.0)
DPI = 100
PLOTS = ["spectrum", "sfdr", "testpin", "wake", "timing"]


class PlotError(ValueError):
    """An input that a datasheet plot can't be drawn from."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def held_record(path):
    """Differential held samples of the tb, read where its post script reads them."""
    time, (top_p, top_n) = read_wrdata(path, ["v(topp)", "v(topn)"])
    instants = (SKIP + np.arange(COUNT)) * PERIOD + READ
    return sample_at(time, top_p - top_n, instants)


def spectrum_dbc(held):
    """Power of each bin from 1 to Nyquist against the tone, in dBc, with the record's metrics."""
    metrics = tone_metrics(held, CYCLES, COUNT)
    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    dbc = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[CYCLES])
    return dbc, metrics


def read_model_sweep(path):
    """Rows of the model's sweep table, comment lines left out."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != SWEEP_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(SWEEP_HEADER)}")

    points = []
    for index, fields in enumerate(rows[1:], start=1):
        where = f"{path}, row {index}"
        if len(fields) != len(SWEEP_HEADER):
            raise PlotError(f"{where}: {len(fields)} fields, not {len(SWEEP_HEADER)}")
        sweep, fin, amplitude, sfdr, sndr, status = fields
        if sweep not in ("frequency", "amplitude"):
            raise PlotError(f"{where}: sweep '{sweep}' is neither frequency nor amplitude")
        if not status:
            raise PlotError(f"{where}: no status")
        point = {"sweep": sweep, "fin_mhz": number(fin, where), "amplitude_dbfs": number(amplitude, where),
                 "status": status, "sfdr_db": None, "sndr_db": None}
        if status == "ok":
            point["sfdr_db"] = number(sfdr, where)
            point["sndr_db"] = number(sndr, where)
        elif sfdr:
            raise PlotError(f"{where}: a failed point ('{status}') with an SFDR")
        points.append(point)
    if not any(point["sweep"] == "frequency" and point["status"] == "ok" for point in points):
        raise PlotError(f"{path} holds no good point of the frequency sweep")
    return points


def read_testpin_log(path):
    """Level, read_v and held_v of each read, by side, sorted by level."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    sides = {"p": [], "n": []}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = READ_LINE.match(line)
        if not match:
            continue
        where = f"{path}:{line_number}"
        fields = {}
        for item in match.group(3).split(","):
            parts = item.split()
            if len(parts) != 2:
                raise PlotError(f"{where}: '{item.strip()}' is not a name and a value")
            fields[parts[0]] = number(parts[1], where)
        if "read_v" not in fields or "held_v" not in fields:
            raise PlotError(f"{where}: no read_v or held_v")
        sides[match.group(1)].append((float(match.group(2)), fields["read_v"], fields["held_v"]))

    for side, reads in sides.items():
        if len(reads) < 3:
            raise PlotError(f"{path}: {len(reads)} reads of side {side}, a two-point fit needs at least 3")
        reads.sort()
    if [read[0] for read in sides["p"]] != [read[0] for read in sides["n"]]:
        raise PlotError(f"{path}: the two sides were read at different levels")
    return sides


def read_wake_log(path):
    """Held value in mV of each sampling edge after enable, from the first edge on."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    edges = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("wake: edge"):
            continue
        match = WAKE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{path}:{line_number}: '{line.strip()}' is not an edge line")
        edge = int(match.group(1))
        if edge in edges:
            raise PlotError(f"{path}:{line_number}: edge {edge} given twice")
        edges[edge] = number(match.group(2), f"{path}:{line_number}")
    if sorted(edges) != list(range(1, len(edges) + 1)) or len(edges) < 4:
        raise PlotError(f"{path}: edges {sorted(edges)} are not 1 to N with N of 4 or more")
    return [edges[edge] for edge in sorted(edges)]


def busy_edges(time, busy):
    """Last rising and falling instants of busy, at half its highest level."""
    level = busy.max() / 2
    high = busy > level
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if rises.size == 0 or falls.size == 0 or falls[-1] < rises[-1]:
        raise PlotError("busy does not rise and fall within the wave")

    def crossing(index):
        return np.interp(level, sorted([busy[index], busy[index + 1]]),
                         [time[index], time[index + 1]] if busy[index] < busy[index + 1] else [time[index + 1], time[index]])
    return crossing(rises[-1]), crossing(falls[-1])


def transistor_sfdr(values, corners):
    """SFDR of the tb at each corner of the run."""
    found = {point.where: point.value for point in values.get("sfdr", [])}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"the run has no sfdr at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def limit_of(config, name, key):
    for spec in config.specs:
        if spec.name == name and getattr(spec, key) is not None:
            return getattr(spec, key)
    raise PlotError(f"{config.name} has no row {name} with a {key}")


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)


def finish(figure, path, source, run_name):
    figure.text(0.99, 0.01, f"{source}, {run_name}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}", flush=True)


def plot_spectrum(wave, values, out, run_name):
    held = held_record(wave)
    dbc, metrics = spectrum_dbc(held)

    # Stop when the record disagrees with the run's own figure, because then the read
    # instants here no longer match those of the tb's post script.
    typical = [point.value for point in values.get("sfdr", []) if point.where == "tt"]
    if len(typical) != 1:
        raise PlotError("the run has no single sfdr at tt")
    if abs(typical[0] - metrics["sfdr_db"]) > 0.01:
        raise PlotError(f"the record gives {metrics['sfdr_db']:.3f} dB, the run {typical[0]:.3f} dB")

    frequency = np.arange(1, dbc.size + 1) / (COUNT * PERIOD) / 1e6
    floor = math.floor(dbc.min() / 10) * 10 - 10
    figure, axes = new_figure()
    axes.vlines(frequency, floor, dbc, color="tab:blue", linewidth=1)
    for order in HARMONICS:
        place = harmonic_bin(order, CYCLES, COUNT)
        axes.plot(frequency[place - 1], dbc[place - 1], "v", color="tab:red", markersize=5)
        axes.annotate(f"H{order}", (frequency[place - 1], dbc[place - 1]), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=7, color="tab:red")
    axes.set_ylim(floor, 10)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_title(f"Held samples at tt, fin = {FIN_MHZ:.4f} MHz, SFDR {metrics['sfdr_db']:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    finish(figure, out, "tb at tt", run_name)


def plot_sfdr(sweep_path, values, corners, config, out, run_name):
    points = read_model_sweep(sweep_path)
    transistor = transistor_sfdr(values, corners)

    figure, axes = new_figure()
    sweep = [point for point in points if point["sweep"] == "frequency"]
    for amplitude in sorted({point["amplitude_dbfs"] for point in sweep}):
        good = sorted((point["fin_mhz"], point["sfdr_db"]) for point in sweep
                      if point["amplitude_dbfs"] == amplitude and point["status"] == "ok")
        if good:
            fin, sfdr = zip(*good)
            axes.plot(fin, sfdr, "o-", markersize=3, label=f"model, {amplitude:g} dBFS")
    failed = [point for point in sweep if point["status"] != "ok"]
    low = min(min(point["sfdr_db"] for point in sweep if point["status"] == "ok"), *transistor.values())
    bottom = min(limit_of(config, "sfdr", "min"), low) - 10
    if failed:
        axes.plot([point["fin_mhz"] for point in failed], [bottom + 2] * len(failed), "x", color="tab:red",
                  label=f"model point failed ({len(failed)})")
    for marker, (corner, sfdr) in zip("s^Dv", transistor.items()):
        axes.plot(FIN_MHZ, sfdr, marker, markersize=6, label=f"transistors, {corner}")

    axes.axhline(limit_of(config, "sfdr", "min"), color="k", linestyle="-", linewidth=0.8)
    axes.axhline(limit_of(config, "sfdr_stretch", "min"), color="k", linestyle=":", linewidth=0.8)
    axes.set_ylim(bottom=bottom)
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("SFDR against input frequency", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    finish(figure, out, f"model sweep {Path(sweep_path).name} and tb", run_name)


def plot_testpin(spec, corners, config, out, run_name):
    figure, (transfer, residual) = new_figure(1, 2)
    for corner in corners:
        sides = read_testpin_log(spec / "testmode" / corner / "command.log")
        for side, marker in (("p", "o-"), ("n", "x--")):
            _, read, held = (np.array(column) for column in zip(*sides[side]))
            _, gain, offset = two_point_residual(held, read)
            transfer.plot(held, read, marker, markersize=3, label=f"{corner}, {side}")
            residual.plot(held, (read - gain * held - offset) * 1e3, marker, markersize=3)

    limit = limit_of(config, "testpin", "max")
    for sign in (1, -1):
        residual.axhline(sign * limit, color="k", linewidth=0.8)
    transfer.set_xlabel("Held node (V)")
    transfer.set_ylabel("atest (V)")
    transfer.set_title("Test-pin transfer", fontsize=10)
    transfer.legend(fontsize=6, ncol=2)
    residual.set_xlabel("Held node (V)")
    residual.set_ylabel("Residual (mV)")
    residual.set_title("Two-point-fit residual", fontsize=10)
    for axes in (transfer, residual):
        axes.grid(alpha=0.3)
    finish(figure, out, "testmode at every corner", run_name)


def plot_wake(spec, corners, config, out, run_name):
    figure, axes = new_figure()
    floor = 1e-4
    for marker, corner in zip("os^D", corners):
        held = np.array(read_wake_log(spec / "wake" / corner / "run.log"))

        # the bench judges each edge against the last one
        edges = np.arange(1, held.size)
        error = np.abs(held[:-1] - held[-1])
        line, = axes.plot(edges[error > 0], error[error > 0], marker + "-", markersize=4, label=corner)

        # Draw edges equal to the last one as printed on the floor, hollow, because a
        # log axis has no zero.
        axes.plot(edges[error == 0], np.full((error == 0).sum(), floor), marker, markersize=4,
                  markerfacecolor="none", color=line.get_color())

    axes.axhline(limit_of(config, "wake", "max"), color="k", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_ylim(floor / 2, None)
    axes.set_xlabel("Sampling edge after enable")
    axes.set_ylabel("Held error (mV)")
    axes.set_title("Wake-up from power-down, error against the last edge", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, out, "wake at every corner", run_name)


def plot_timing(wave, out, run_name):
    names = ["v(atest)", "v(busy)", "v(topp)", "v(topn)"]
    time, (atest, busy, top_p, top_n) = read_wrdata(wave, names)
    rise, fall = busy_edges(time, busy)
    read = fall - READ_LEAD
    if read <= rise:
        raise PlotError(f"{wave}: the hold from {rise * 1e9:.1f} ns to {fall * 1e9:.1f} ns leaves no read")

    figure, (upper, lower) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    nanoseconds = time * 1e9
    upper.plot(nanoseconds, busy, color="tab:purple")
    upper.set_ylabel("busy (V)")
    lower.plot(nanoseconds, atest, label="atest")
    lower.plot(nanoseconds, top_p, label="topp")
    lower.plot(nanoseconds, top_n, label="topn")
    for axes in (upper, lower):
        axes.axvspan(rise * 1e9, fall * 1e9, color="0.9")
        axes.axvline(read * 1e9, color="tab:red", linewidth=0.8)
        axes.grid(alpha=0.3)
    lower.annotate("read", (read * 1e9, lower.get_ylim()[1]), textcoords="offset points", xytext=(-4, -10),
                   ha="right", fontsize=7, color="tab:red")
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("Voltage (V)")
    lower.legend(fontsize=7, loc="center left")
    upper.set_title(f"Test-mode read, hold {rise * 1e9:.1f} to {fall * 1e9:.1f} ns, read at {read * 1e9:.1f} ns",
                    fontsize=10)
    finish(figure, out, f"read wave {Path(wave).name}", run_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a sign-off run, for example build/signoff")
    parser.add_argument("--run-name", required=True, help="run named on each plot, for example 'CI run of commit 39ceaa9'")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root, where included limits files are found")
    parser.add_argument("--config", type=Path, default=Path("signoff/taulis.toml"))
    parser.add_argument("--model-sweep", type=Path, default=Path("doc/model_sweep.csv"))
    parser.add_argument("--read-wave", type=Path, help="default: the run's testmode/tt/read_p_0.75.txt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config, args.root)
        spec = args.run / config.name / "spec"
        values = read_values(spec / "values.csv")
        args.out.mkdir(parents=True, exist_ok=True)
        print(f"datasheet_plots: {', '.join(args.only)} from {spec}", flush=True)

        if "spectrum" in args.only:
            plot_spectrum(spec / "tb" / "tt" / "tb_wave.txt", values, args.out / "spectrum_tt.png", args.run_name)
        if "sfdr" in args.only:
            plot_sfdr(args.model_sweep, values, config.corners, config, args.out / "sfdr_frequency.png", args.run_name)
        if "testpin" in args.only:
            plot_testpin(spec, config.corners, config, args.out / "testpin.png", args.run_name)
        if "wake" in args.only:
            plot_wake(spec, config.corners, config, args.out / "wake.png", args.run_name)
        if "timing" in args.only:
            wave = args.read_wave or spec / "testmode" / "tt" / "read_p_0.75.txt"
            plot_timing(wave, args.out / "testmode_timing.png", args.run_name)
    except (PlotError, TableError, WaveError, RecordError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
