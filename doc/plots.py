"""Draws the datasheet's plots from the runs of make datasheet."""

import datetime
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from murlo.figures import LINE  # noqa: E402
from murlo.model import VREF, output_error  # noqa: E402
from murlo.noise import BAND, NoiseError, integrated_rms, read_spectrum  # noqa: E402
from murlo.trim import CODES, MEASURED_CODE, TARGET, tap_ratio  # noqa: E402

SIZE = (6, 4)
DPI = 100
PSRR_LOADS = [("100u", "0.1 mA"), ("1m", "1 mA"), ("10m", "10 mA")]
DROPOUT_LOADS = [("0.1m", 0.1), ("1m", 1.0), ("3m", 3.0), ("10m", 10.0)]
TRIMMED_LIMIT_MV = 18
DROPOUT_LIMIT_MV = 300
STARTUP_LIMIT_US = 20


class PlotError(RuntimeError):
    pass


# runs and their files

def run_folder(runs, name):
    """A run of make datasheet, which must have simulated the extracted core."""
    folder = runs / name
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}; run make datasheet")
    netlist = folder / "netlists" / "murlo_core.spice"
    try:
        first = netlist.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise PlotError(f"{folder}: no extracted core at {netlist}") from None
    if "extracted" not in first:
        raise PlotError(f"{netlist} is not the extracted core: {first}")
    return folder


def run_date(folder):
    return datetime.date.fromtimestamp(folder.stat().st_mtime).isoformat()


def case(folder, bench, corner, **at):
    """The one run of a bench at a corner and the given parameters."""
    benches = folder / "spec" / bench
    if not benches.is_dir():
        raise PlotError(f"{folder}: no runs of {bench}")
    tokens = [f"_{name}_{value}_" for name, value in at.items()]
    found = [path for path in sorted(benches.iterdir())
             if path.is_dir() and path.name.startswith(corner + "_")
             and all(token in path.name + "_" for token in tokens)]
    wanted = " ".join(f"{name}={value}" for name, value in at.items())
    if len(found) != 1:
        raise PlotError(f"{benches}: {len(found)} runs at {corner} {wanted}, one expected")
    return found[0]


def read_figures(path, names):
    """The last value printed under each name, as `name = value`."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {line.strip()} is not a number") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise PlotError(f"{path}: no figure " + ", ".join(missing))
    return values


def read_columns(path, columns):
    """Numeric columns of a wrdata or savetxt file, headers skipped."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.lstrip().startswith("#"):
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if rows:
                raise PlotError(f"{path}:{number}: not numbers: {line.strip()}") from None
            continue
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows of numbers")
    if any(len(row) != len(rows[0]) for row in rows):
        raise PlotError(f"{path}: rows of different lengths")
    table = np.array(rows)
    if table.shape[1] != columns:
        raise PlotError(f"{path}: {table.shape[1]} columns, {columns} expected")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value that is not finite")
    return table.T


def show(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# readers: every file a plot needs, before anything is drawn

def read_psrr(runs):
    folder = run_folder(runs, "psrr")
    curves = []
    for load, label in PSRR_LOADS:
        run = case(folder, "model", "tt", cload="50p", iload=load, vdd="1.8")
        freq, measured = read_columns(run / "psrr.txt", 2)
        model_freq, modelled = read_columns(run / "psrr_model.txt", 2)
        figures = read_figures(run / "command.log",
                               ["psrr_1k_db", "psrr_1k_model_db", "psrr_100k_db", "psrr_100k_model_db"])
        curves.append((label, run, freq, measured, model_freq, modelled, figures))
    return {"folder": folder, "curves": curves}


def read_load_step(runs):
    folder = run_folder(runs, "load_step")
    run = case(folder, "load_step_wave", "tt", cload="50p", vdd="1.8")
    time, vout, vout_bare, load = read_columns(run / "waves.txt", 4)
    figures = read_figures(run / "run.log",
                           ["undershoot_mv", "undershoot_no_sink_mv", "overshoot_mv", "overshoot_no_sink_mv"])
    return {"folder": folder, "run": run, "time": time, "vout": vout, "vout_bare": vout_bare,
            "load": load, "figures": figures}


def read_fast_release(runs):
    folder = run_folder(runs, "fast_release")
    run = case(folder, "fast_release_wave", "fast_hot_1v8", cload="50p", iload="10m", vdd="1.8")
    time, vout, vout_bare, load, sink = read_columns(run / "waves.txt", 5)
    figures = read_figures(run / "run.log", ["overshoot_mv", "overshoot_no_sink_mv", "peak_v", "peak_no_sink_v"])
    return {"folder": folder, "run": run, "time": time, "vout": vout, "vout_bare": vout_bare,
            "load": load, "sink": sink, "figures": figures}


def read_trim(runs):
    folder = run_folder(runs, "trim")
    benches = folder / "spec" / "trim"
    runs_found = {}
    for path in benches.iterdir() if benches.is_dir() else []:
        match = re.fullmatch(r"tt_sample_(\d+)", path.name)
        if match:
            runs_found[int(match.group(1))] = path
    if not runs_found:
        raise PlotError(f"{benches}: no samples at tt")
    numbers = sorted(runs_found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{benches}: samples {numbers} are not 1 to {len(numbers)}")
    samples = []
    for number in numbers:
        figures = read_figures(runs_found[number] / "command.log",
                               ["code", "reading_v", "error_mv", "untrimmed_error_mv"])
        samples.append(figures)
    return {"folder": folder, "benches": benches, "samples": samples}


def read_dropout(runs):
    folder = run_folder(runs, "dropout")
    points = []
    for load, milliamps in DROPOUT_LOADS:
        run = case(folder, "dropout_load", "slow_cold", iload=load)
        figures = read_figures(run / "run.log", ["dropout_mv"])
        points.append((milliamps, run, figures["dropout_mv"]))
    return {"folder": folder, "points": points}


def read_startup(runs):
    folder = run_folder(runs, "startup")
    run = case(folder, "startup_wave", "tt", cload="50p", iload="10m", vdd="1.8")
    time, vin, vout = read_columns(run / "waves.txt", 3)
    figures = read_figures(run / "run.log", ["settle_us", "vout_final_v"])
    return {"folder": folder, "run": run, "time": time, "vin": vin, "vout": vout, "figures": figures}


def read_noise(runs):
    folder = run_folder(runs, "noise")
    run = case(folder, "noise", "tt", iload="10m", vdd="1.8")
    path = run / "spectrum.txt"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    try:
        freq, density = read_spectrum(path)
        total = integrated_rms(freq, density)
    except (OSError, NoiseError) as error:
        raise PlotError(f"{path}: {error}") from None
    figures = read_figures(run / "command.log", ["vout_uvrms", "density_10k_nv"])
    return {"folder": folder, "run": run, "freq": freq, "density": density, "total": total,
            "figures": figures}


# drawing

def figure(title, folder, **grid):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI, **grid)
    fig.suptitle(title, fontsize=9)
    fig.text(0.995, 0.005, f"extracted core, run of make datasheet {run_date(folder)}",
             ha="right", va="bottom", fontsize=6.5, color="0.4")
    return fig, axes


def save(fig, out, name):
    fig.savefig(out / name, dpi=DPI)
    plt.close(fig)


def draw_psrr(data, out):
    fig, ax = figure("model bench, tt, VIN 1.8 V, 50 pF: PSRR at 0.1, 1 and 10 mA", data["folder"])
    for colour, (label, _, freq, measured, model_freq, modelled, _) in zip(["C0", "C1", "C2"], data["curves"]):
        ax.semilogx(freq, measured, color=colour, label=f"{label}, transistors")
        ax.semilogx(model_freq, modelled, color=colour, linestyle="--", label=f"{label}, model")
    ax.plot([1e3, 1e5], [46, 20], "kv", markersize=5, linestyle="none",
            label="specification's minimum, 10 mA")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "psrr.png")


def draw_load_step(data, out):
    fig, axes = figure("load_step_wave bench, tt, VIN 1.8 V, 50 pF: load steps with 1 us edges", data["folder"],
                       nrows=2, ncols=2, sharex="col", sharey="row", gridspec_kw={"height_ratios": [3, 1]})
    time = data["time"] * 1e6
    figures = data["figures"]
    edges = [(40, "0.1 to 10 mA", f"undershoot {figures['undershoot_mv']:.0f} mV\n"
              f"{figures['undershoot_no_sink_mv']:.0f} mV without the sink"),
             (100, "10 to 0.1 mA", f"overshoot {figures['overshoot_mv']:.0f} mV\n"
              f"{figures['overshoot_no_sink_mv']:.0f} mV without the sink")]
    for column, (edge, name, text) in enumerate(edges):
        inside = (time >= edge - 1) & (time <= edge + 6)
        top, bottom = axes[0, column], axes[1, column]
        top.plot(time[inside], data["vout"][inside], color="C0", label="with the sink")
        top.plot(time[inside], data["vout_bare"][inside], color="C3", linestyle="--", label="without the sink")
        top.set_title(f"{name} at {edge} us", fontsize=8)
        top.text(0.97, 0.95, text, transform=top.transAxes, ha="right", va="top", fontsize=7)
        top.grid(True, linewidth=0.3)
        bottom.plot(time[inside], data["load"][inside] * 1e3, color="k")
        bottom.set_xlabel("time (us)")
        bottom.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("load (mA)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "load_step.png")


def draw_fast_release(data, out):
    fig, axes = figure("fast_release_wave bench, fast_hot_1v8, VIN 1.8 V, 50 pF: 10 to 0.1 mA in 100 ns", data["folder"],
                       nrows=2, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    time = data["time"] * 1e6
    inside = (time >= 14.8) & (time <= 18)
    figures = data["figures"]
    top, bottom = axes
    top.plot(time[inside], data["vout"][inside], color="C0", label="with the sink")
    top.plot(time[inside], data["vout_bare"][inside], color="C3", linestyle="--", label="without the sink")
    top.text(0.97, 0.95, f"overshoot {figures['overshoot_mv']:.0f} mV\n"
             f"{figures['overshoot_no_sink_mv']:.0f} mV without the sink",
             transform=top.transAxes, ha="right", va="top", fontsize=7)
    top.set_ylabel("VOUT (V)")
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="center right")
    bottom.plot(time[inside], data["load"][inside] * 1e3, color="k", label="load")
    bottom.plot(time[inside], data["sink"][inside] * 1e3, color="C0", label="sink")
    bottom.set_ylabel("current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7, loc="upper right")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "fast_release.png")


def sample_offset(reading):
    """Offset at FB that puts the output at the reading at the measured code."""
    return reading * tap_ratio(MEASURED_CODE) - VREF


def draw_trim(data, out):
    samples = data["samples"]
    fig, (left, right) = figure(f"trim bench, tt, {len(samples)} mismatch samples: trimmed at 1.8 V, 1 mA, 27 C",
                                data["folder"], ncols=2, sharey=True, gridspec_kw={"width_ratios": [3, 2]})
    codes = list(CODES)

    # nominal line and each sample's line through its reading
    for number, figures in enumerate(samples):
        offset = sample_offset(figures["reading_v"])
        left.plot(codes, [output_error(code, offset) * 1e3 for code in codes], color="0.75", linewidth=0.5,
                  label="samples, through their readings" if number == 0 else None)
    picked = [(int(figures["code"]), output_error(int(figures["code"]), sample_offset(figures["reading_v"])) * 1e3)
              for figures in samples]
    left.plot(*zip(*picked), "o", color="C1", markersize=3, label="samples at their picked code")
    left.plot(codes, [output_error(code) * 1e3 for code in codes], "o-", color="C0", markersize=3,
              label="nominal, FB at VREF")
    left.axhspan(-TRIMMED_LIMIT_MV, TRIMMED_LIMIT_MV, color="C2", alpha=0.12, linewidth=0)
    left.set_xticks(codes[::3])
    left.set_xlabel("trim code")
    left.set_ylabel("VOUT - 1.2 V (mV)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7, loc="upper left")

    # spread over the samples
    strips = [("untrimmed\n1 mA, 1.8 V", [(figures["reading_v"] - TARGET) * 1e3 for figures in samples]),
              ("untrimmed\nworst", [figures["untrimmed_error_mv"] for figures in samples]),
              ("trimmed\nworst", [figures["error_mv"] for figures in samples])]
    jitter = np.random.default_rng(1).uniform(-0.15, 0.15, len(samples))
    for position, (_, values) in enumerate(strips):
        right.plot(position + jitter, values, "o", color="C0" if position < 2 else "C1", markersize=3)
    right.axhspan(-TRIMMED_LIMIT_MV, TRIMMED_LIMIT_MV, color="C2", alpha=0.12, linewidth=0,
                  label="specification's trimmed limit")
    right.set_xticks(range(len(strips)), [name for name, _ in strips], fontsize=7)
    right.set_xlim(-0.5, len(strips) - 0.5)
    right.set_title("worst: |error| over 0.1 to 10 mA, 1.8 to 3.3 V", fontsize=7)
    right.grid(True, axis="y", linewidth=0.3)
    right.legend(fontsize=7, loc="lower right")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "trim.png")


def draw_dropout(data, out):
    fig, ax = figure("dropout_load bench, slow_cold (ss, -40 C): VOUT 1% below its value at VIN 1.8 V",
                     data["folder"])
    loads = [milliamps for milliamps, _, _ in data["points"]]
    dropouts = [value for _, _, value in data["points"]]
    ax.semilogx(loads, dropouts, "o-", color="C0", label="extracted core")
    for load, value in zip(loads, dropouts):
        ax.annotate(f"{value:.0f} mV", (load, value), textcoords="offset points", xytext=(4, 6), fontsize=7)
    ax.plot([10], [DROPOUT_LIMIT_MV], "kv", markersize=5, linestyle="none", label="specification's maximum")
    ax.set_xlabel("load current (mA)")
    ax.set_ylabel("dropout VIN - VOUT (mV)")
    ax.set_ylim(0, DROPOUT_LIMIT_MV * 1.1)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "dropout.png")


def draw_startup(data, out):
    fig, ax = figure("startup_wave bench, tt, 10 us ramp to 1.8 V, 10 mA (120 ohm), 50 pF", data["folder"])
    time = data["time"] * 1e6
    inside = time <= 40
    settle = data["figures"]["settle_us"]
    ax.plot(time[inside], data["vin"][inside], color="C0", label="VIN")
    ax.plot(time[inside], data["vout"][inside], color="C1", label="VOUT")
    ax.axvline(settle, color="0.3", linestyle=":", linewidth=1)
    ax.annotate(f"VOUT within 1% from {settle:.1f} us", (settle, 0.3), textcoords="offset points",
                xytext=(4, 0), fontsize=7)
    ax.axvline(STARTUP_LIMIT_US, color="C3", linestyle="--", linewidth=0.8, label="specification's maximum")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("voltage (V)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "startup.png")


def running_rms(freq, density, start):
    """RMS from start up to each frequency of the spectrum above it."""
    above = freq[freq > start]
    return above, np.array([integrated_rms(freq, density, (start, high)) for high in above])


def draw_noise(data, out):
    fig, ax = figure("noise bench, tt, VIN 1.8 V, 10 mA: output noise from .noise", data["folder"])
    freq, density = data["freq"], data["density"]
    low, high = BAND
    ax.loglog(freq, density * 1e9, color="C0", label="density")
    band = ax.axvspan(low, high, color="C2", alpha=0.1, linewidth=0, label="10 Hz to 100 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("density (nV/sqrt(Hz))", color="C0")
    ax.grid(True, which="both", linewidth=0.3)
    integral = ax.twinx()
    above, rms = running_rms(freq, density, low)
    integral.semilogx(above, rms * 1e6, color="C1", label="integrated from 10 Hz")
    integral.set_ylabel("integrated from 10 Hz (uVrms)", color="C1")
    integral.set_ylim(bottom=0)
    integral.annotate(f"10 Hz to 100 kHz: {data['total'] * 1e6:.0f} uVrms", (high, data["total"] * 1e6),
                      textcoords="offset points", xytext=(-8, 8), ha="right", fontsize=7)
    integral.plot([high], [data["total"] * 1e6], "o", color="C1", markersize=3)
    handles = ax.get_lines() + integral.get_lines()[:1] + [band]
    ax.legend(handles, [handle.get_label() for handle in handles], fontsize=7, loc="lower left")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, out, "noise.png")


# runs.txt

def record(data):
    lines = []

    psrr = data["psrr"]
    lines += ["psrr.png", f"  {show(psrr['folder'])}, run of {run_date(psrr['folder'])}"]
    for label, run, _, _, _, _, figures in psrr["curves"]:
        lines.append(f"  {label}: {show(run)}: psrr.txt, psrr_model.txt, command.log")
        lines.append("    " + ", ".join(f"{name} = {value:.2f}" for name, value in figures.items()))

    step = data["load_step"]
    lines += ["load_step.png", f"  {show(step['folder'])}, run of {run_date(step['folder'])}",
              f"  {show(step['run'])}: waves.txt, run.log",
              "    " + ", ".join(f"{name} = {value:.1f}" for name, value in step["figures"].items())]

    fast = data["fast_release"]
    lines += ["fast_release.png", f"  {show(fast['folder'])}, run of {run_date(fast['folder'])}",
              f"  {show(fast['run'])}: waves.txt, run.log",
              "    " + ", ".join(f"{name} = {value:.4g}" for name, value in fast["figures"].items())]

    trim = data["trim"]
    samples = trim["samples"]
    untrimmed = np.array([(figures["reading_v"] - TARGET) * 1e3 for figures in samples])

    def spread(name):
        values = [figures[name] for figures in samples]
        return f"{min(values):.1f} to {max(values):.1f}"

    lines += ["trim.png", f"  {show(trim['folder'])}, run of {run_date(trim['folder'])}",
              f"  {show(trim['benches'])}/tt_sample_1 to {len(samples)}: command.log",
              f"    reading - 1.2 V: mean {untrimmed.mean():.1f} mV, sigma {untrimmed.std(ddof=1):.1f} mV, "
              f"{untrimmed.min():.1f} to {untrimmed.max():.1f} mV",
              f"    untrimmed_error_mv: {spread('untrimmed_error_mv')}",
              f"    error_mv: {spread('error_mv')}",
              "    codes: " + " ".join(str(int(figures["code"])) for figures in samples)]

    dropout = data["dropout"]
    lines += ["dropout.png", f"  {show(dropout['folder'])}, run of {run_date(dropout['folder'])}"]
    for milliamps, run, value in dropout["points"]:
        lines.append(f"  {milliamps:g} mA: {show(run)}: run.log, dropout_mv = {value:.1f}")

    startup = data["startup"]
    lines += ["startup.png", f"  {show(startup['folder'])}, run of {run_date(startup['folder'])}",
              f"  {show(startup['run'])}: waves.txt, run.log",
              "    " + ", ".join(f"{name} = {value:.4g}" for name, value in startup["figures"].items())]

    noise = data["noise"]
    lines += ["noise.png", f"  {show(noise['folder'])}, run of {run_date(noise['folder'])}",
              f"  {show(noise['run'])}: spectrum.txt, command.log",
              "    " + ", ".join(f"{name} = {value:.2f}" for name, value in noise["figures"].items()),
              f"    integrated 10 Hz to 100 kHz: {noise['total'] * 1e6:.2f} uVrms"]
    return "# generated by doc/plots.py from the runs of make datasheet\n" + "\n".join(lines) + "\n"


PLOTS = {
    "psrr": (read_psrr, draw_psrr),
    "load_step": (read_load_step, draw_load_step),
    "fast_release": (read_fast_release, draw_fast_release),
    "trim": (read_trim, draw_trim),
    "dropout": (read_dropout, draw_dropout),
    "startup": (read_startup, draw_startup),
    "noise": (read_noise, draw_noise),
}


def main(arguments):
    if len(arguments) != 2:
        print("usage: doc/plots.py RUNS OUT, as make datasheet calls it: doc/plots.py build/datasheet doc/plots",
              file=sys.stderr)
        return 2
    runs, out = Path(arguments[0]), Path(arguments[1])
    try:
        data = {name: read(runs) for name, (read, _) in PLOTS.items()}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, (_, draw) in PLOTS.items():
        draw(data[name], out)
    (out / "runs.txt").write_text(record(data))
    for name in PLOTS:
        path = out / f"{name}.png"
        print(f"{show(path)}: {os.path.getsize(path) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
