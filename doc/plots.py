#!/usr/bin/env python3
import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import measure  # noqa: E402
import results  # noqa: E402

OUTPUT = ROOT / "doc"
TYPICAL = "tt_1v20_27"
SAMPLE_RATE = 200e6
CODES = 16

SIZE_IN = (6, 4)
DPI = 100

TRIM_FIGURES = [("offset_after", "after the trim, 27 C"),
                ("offset_cold", "held, -40 C"),
                ("offset_hot", "held, 125 C")]
MODEL_RECORD = "model_sine.txt"


class PlotError(Exception):
    pass


# inputs

def corner_references(run):
    """vrefn and vrefp of a run, from the header that signoff wrote for it."""
    path = run / "header.spice"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    params = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")))
    try:
        return float(params["vrefn"]), float(params["vrefp"])
    except (KeyError, ValueError):
        raise PlotError(f"{path} sets no numeric vrefn and vrefp") from None


def read_ramp(run):
    path = run / "ramp.txt"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    return measure.read_columns(path, 2)


def transition_errors(vin, codes, vrefn, vrefp):
    """Each transition's distance from its tap in LSB, NaN where the ramp never reached it."""
    lsb = (vrefp - vrefn) / CODES
    transitions = measure.ramp_transitions(vin, codes, CODES)
    return (transitions - measure.ideal_taps(vrefn, vrefp, CODES)) / lsb


def model_run(folder):
    """The model bench's run at typical: the one without mismatch, else its first sample."""
    runs = folder / "spec" / "model"
    if not runs.is_dir():
        raise PlotError(f"{runs} does not exist, so the model bench has not run")
    if (runs / TYPICAL).is_dir():
        return runs / TYPICAL
    samples = {}
    for path in runs.glob(f"{TYPICAL}_sample_*"):
        if match := re.fullmatch(rf"{TYPICAL}_sample_(\d+)", path.name):
            samples[int(match.group(1))] = path
    if not samples:
        raise PlotError(f"{runs} holds no run at {TYPICAL}")
    return samples[min(samples)]


def read_codes(path):
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    (codes,) = measure.read_columns(path, 1)
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise PlotError(f"{path} holds a value that is not a code from 0 to {CODES - 1}")
    return codes


def spectrum(codes):
    """Bins up to Nyquist in dB against the signal bin, the signal bin, and the SNDR."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if count < 8 or not np.any(power[1:] > 0):
        raise PlotError("the record holds no signal")
    signal = int(np.argmax(power[1:count // 2])) + 1
    sndr = measure.sndr_db(codes, signal * SAMPLE_RATE / count, SAMPLE_RATE)
    with np.errstate(divide="ignore"):
        relative = 10 * np.log10(power / power[signal])
    return relative, signal, sndr


def trim_corner(name, corners):
    """The corner of a trim run's folder name, the longest that starts it."""
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not found:
        raise PlotError(f"trim run {name} belongs to no corner of the configuration")
    return max(found, key=len)


def read_offsets(folder, corners):
    """{corner: {figure: array of samples by taps}} and the taps, from every trim run's log."""
    runs = sorted((folder / "spec" / "trim").glob("*/"))
    if not runs:
        raise PlotError(f"{folder / 'spec' / 'trim'} holds no trim run")
    offsets, taps = {}, None
    for run in runs:
        corner = trim_corner(run.name, corners)
        log = run / "run.log"
        if not log.is_file():
            raise PlotError(f"{log} does not exist")
        for figure, _ in TRIM_FIGURES:
            values = measure.read_tap_figures(log, figure)
            if taps is None:
                taps = sorted(values)
            if sorted(values) != taps:
                raise PlotError(f"{log}: {figure} has taps {sorted(values)}, other runs {taps}")
            offsets.setdefault(corner, {}).setdefault(figure, []).append([values[tap] for tap in taps])
    ordered = {corner: {figure: np.array(rows) for figure, rows in offsets[corner].items()}
               for corner in corners if corner in offsets}
    return ordered, taps


# figures

def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def limit_lines(axes, row):
    for bar in (row.min, row.max):
        if bar is not None:
            axes.axhline(bar, color="tab:red", linestyle="--", linewidth=0.8)


def ramp_figure(vin, codes, vrefn, vrefp, limit, title):
    errors = transition_errors(vin, codes, vrefn, vrefp)
    taps = measure.ideal_taps(vrefn, vrefp, CODES)

    figure, (transfer, inl) = plt.subplots(1, 2, figsize=SIZE_IN)
    ideal = np.concatenate(([vin[0]], np.repeat(taps, 2), [vin[-1]]))
    steps = np.repeat(np.arange(CODES), 2)
    transfer.plot(ideal * 1e3, steps, color="0.7", linewidth=1, label="ideal")
    transfer.step(vin * 1e3, codes, where="post", color="tab:blue", linewidth=1.2, label="dout")
    transfer.set_xlabel("vin (mV)")
    transfer.set_ylabel("dout")
    transfer.set_yticks(range(0, CODES, 3))
    transfer.legend(loc="upper left", fontsize=8)

    reached = ~np.isnan(errors)
    if not reached.any():
        raise PlotError("the ramp reaches no transition")
    numbers = np.arange(1, CODES)
    inl.plot(numbers[reached], errors[reached], "o", color="tab:blue", markersize=4)
    inl.axhline(0, color="0.7", linewidth=0.8)
    # code error is the size of the distance, so its limit holds on both sides
    for bar in (-limit.max, limit.max):
        inl.axhline(bar, color="tab:red", linestyle="--", linewidth=0.8)
    inl.set_xlabel("transition")
    inl.set_ylabel("transition less tap (LSB)")
    inl.set_xticks([1, 4, 8, 12, 15])
    span = max(limit.max, float(np.nanmax(np.abs(errors))))
    inl.set_ylim(-1.15 * span, 1.15 * span)
    for number in numbers[~reached]:
        inl.annotate("not reached", (number, 0), rotation=90, fontsize=7, ha="center")

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return figure


def spectrum_figure(codes, title):
    relative, signal, sndr = spectrum(codes)
    frequency = np.arange(relative.size) * SAMPLE_RATE / codes.size / 1e6

    figure, axes = plt.subplots(figsize=SIZE_IN)
    shown = np.isfinite(relative)
    shown[0] = False
    axes.plot(frequency[shown], relative[shown], color="tab:blue", linewidth=0.8)
    axes.plot(frequency[signal], 0, "o", color="tab:red", markersize=4)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power against the signal (dB)")
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.text(0.02, 0.95, f"SNDR {sndr:.1f} dB, {codes.size} samples, {frequency[signal]:.1f} MHz",
              transform=axes.transAxes, fontsize=8, va="top")
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    return figure


def offsets_figure(offsets, taps, limits, title):
    figure, panels = plt.subplots(1, len(TRIM_FIGURES), figsize=SIZE_IN, sharey=True)
    spread = 0.6 / max(1, len(offsets))
    largest = max(max(abs(row.min or 0), abs(row.max or 0)) for row in limits.values())
    for (name, label), axes in zip(TRIM_FIGURES, panels):
        for index, (corner, figures) in enumerate(offsets.items()):
            values = figures[name]
            shift = (index - (len(offsets) - 1) / 2) * spread
            x = np.tile(np.asarray(taps, dtype=float) + shift, (values.shape[0], 1))
            axes.plot(x.ravel(), values.ravel(), ".", markersize=3, alpha=0.6,
                      label=f"{corner} ({values.shape[0]})")
            largest = max(largest, float(np.max(np.abs(values))))
        limit_lines(axes, limits[name])
        axes.axhline(0, color="0.7", linewidth=0.8)
        axes.set_title(label, fontsize=9)
        axes.set_xticks(taps)
        axes.tick_params(axis="x", labelsize=7)
        axes.set_xlabel("tap")
    panels[0].set_ylabel("offset (mV)")
    panels[0].set_ylim(-1.15 * largest, 1.15 * largest)
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, markerscale=3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


# plots of a run folder

def ramp_plot(folder, config, run):
    corner = folder / "spec" / "converter" / TYPICAL
    vin, codes = read_ramp(corner)
    vrefn, vrefp = corner_references(corner)
    limit = results.find_rows(config.rows, "converter.code_error_lsb")
    if limit.max is None:
        raise PlotError(f"row {limit.name} has no upper limit")
    return ramp_figure(vin, codes, vrefn, vrefp, limit, f"Ramp after the trim at {TYPICAL}, {run}")


def spectrum_plot(folder, config, run):
    record = model_run(folder)
    codes = read_codes(record / MODEL_RECORD)
    where = record.name.replace("_sample_", " sample ")
    return spectrum_figure(codes, f"Model sine at {where}, {run}")


def offsets_plot(folder, config, run):
    offsets, taps = read_offsets(folder, config.corners)
    limits = {name: results.find_rows(config.rows, f"trim.{name}_mv") for name, _ in TRIM_FIGURES}
    return offsets_figure(offsets, taps, limits, f"Residual offset over the mismatch runs, {run}")


PLOTS = {"ramp": ramp_plot, "spectrum": spectrum_plot, "offsets": offsets_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="the datasheet's plots from a signoff run")
    parser.add_argument("folder", help="a whole signoff run's folder, such as build/signoff/akacat")
    parser.add_argument("--run", required=True, help="the run's name, printed in every title")
    parser.add_argument("--config", help="the run's configuration (default signoff/NAME.toml, NAME from report.json)")
    parser.add_argument("--output-dir", default=str(OUTPUT), help="default doc/")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="these plots alone")
    args = parser.parse_args(argv)
    try:
        run = " ".join(args.run.split())
        if not run:
            raise PlotError("--run needs a name")
        folder = Path(args.folder)
        if not folder.is_dir():
            raise PlotError(f"{folder} is not a folder")
        report, _ = results.read_report(folder)
        config = results.read_configuration(results.configuration_of(folder, report, args.config))
        images = {name: png(PLOTS[name](folder, config, run)) for name in args.only or PLOTS}
    except (PlotError, results.ResultsError, measure.MeasureError) as error:
        plt.close("all")
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1

    # every plot is drawn before any is written, so a failure leaves the old set whole
    output = Path(args.output_dir)
    for name, image in images.items():
        (output / f"{name}.png").write_bytes(image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
