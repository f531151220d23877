import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from scripts.datasheet_inputs import (  # noqa: E402
    CORNERS, TRIM_CODES, InputError, bench_figures, bench_source, config_of, limit, model_phase_noise, model_trim,
    need, read_config, run_label, trim_frequencies, wake_waveform)

PLOTS = ["trim", "wake", "phase_noise"]
COLOURS = {"tt": "#222222", "slow": "#1f5fbf", "fast": "#c0392b"}
WIDTH_IN, DPI = 7.0, 100


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555", ha="left", va="bottom")


def save(figure, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py", "Source": source})
    plt.close(figure)
    print(f"wrote {path}")


# TRIM

def model_trim_curves(model):
    """The model's curves for every corner, or none when the model wrote none."""
    present = [c for c in CORNERS if (Path(model) / f"f_code_{c}.csv").is_file()]
    if not present:
        print(f"trim: {model}/f_code_CORNER.csv not found, so the model's curves are not drawn")
        return {}
    if len(present) != len(CORNERS):
        missing = sorted(set(CORNERS) - set(present))
        raise InputError(f"{model}: f_code files of {missing} are missing while others exist")
    return {c: model_trim(model, c) for c in CORNERS}


def plot_trim(run, model, out, label, rows):
    band = (limit(rows, "trim_low", "max"), limit(rows, "trim_high", "min"))
    measured = {c: trim_frequencies(run, c) for c in CORNERS}
    modelled = model_trim_curves(model)
    codes = np.arange(TRIM_CODES)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))
    axes.axhspan(*band, color="#e8f0e8", zorder=0)
    for edge in band:
        axes.axhline(edge, color="#6a8f6a", linestyle="--", linewidth=0.8)
    for corner in CORNERS:
        axes.plot(codes, measured[corner], "o-", color=COLOURS[corner], markersize=3.5, linewidth=1.2,
                  label=f"{corner}, transistors")
        if corner in modelled:
            points = modelled[corner]
            axes.plot(list(points), list(points.values()), "s:", color=COLOURS[corner], markersize=3.5,
                      markerfacecolor="none", linewidth=0.9, label=f"{corner}, model")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(codes)
    axes.grid(True, color="#dddddd", linewidth=0.5)
    axes.legend(fontsize=8, ncol=2 if modelled else 1, loc="upper right")
    axes.set_title("Frequency against trim code", fontsize=10)
    footer(figure, f"trim bench, {bench_source(run, 'trim')}, {label}; band {band[0]:.2f} to {band[1]:.2f} GHz")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "datasheet_trim.png", f"trim bench, {label}")


# WAKE-UP

def plot_wake(run, out, label, corner="tt"):
    time, data = wake_waveform(run, corner)
    where = Path(run) / "spec" / "wake" / corner / "post.log"
    figures = bench_figures(run, "wake", corner)
    t_ready = need(figures, "t_ready_ns", where)
    t_clean = need(figures, "t_clean_ns", where)
    ns = time * 1e9
    high = data["en"] > 0.5 * data["en"].max()
    if data["en"].max() < 0.5 or high[0]:
        raise InputError(f"{run}: EN does not rise in the wake run at {corner}")
    en_rise = ns[np.argmax(high)]
    ready_at, clean_at = en_rise + t_ready, en_rise + t_clean

    figure = plt.figure(figsize=(WIDTH_IN, 5.0))
    traces = figure.add_gridspec(3, 1, left=0.11, right=0.98, top=0.94, bottom=0.60, hspace=0.12)
    top = [figure.add_subplot(traces[0])]
    top += [figure.add_subplot(traces[k], sharex=top[0]) for k in (1, 2)]
    for axes, name in zip(top, ["en", "ready", "clk_out"]):
        axes.plot(ns, data[name], color="#222222", linewidth=0.4, rasterized=True)
        axes.set_ylabel(name.upper(), rotation=0, ha="right", va="center", fontsize=8)
        axes.set_yticks([])
        axes.set_ylim(-0.15, 1.45)
        for mark in (en_rise, ready_at):
            axes.axvline(mark, color="#1f5fbf", linewidth=0.6, linestyle=":")
        axes.tick_params(labelbottom=False, labelsize=8)
    top[0].set_xlim(0, ns[-1])
    top[0].set_title(f"Wake-up at {corner}, trim code 8", fontsize=10)
    top[2].tick_params(labelbottom=True)
    top[2].set_xlabel("time (ns)", fontsize=8, labelpad=1)
    top[1].annotate(f"READY, {t_ready:.1f} ns after EN", (ready_at, 0.6), xytext=(-4, 0),
                    textcoords="offset points", fontsize=7, color="#1f5fbf", ha="right")

    zoom = figure.add_subplot(figure.add_gridspec(1, 1, left=0.11, right=0.98, top=0.47, bottom=0.12)[0])
    start, end = ready_at - 2.0, clean_at + 4.0
    keep = (ns >= start) & (ns <= end)
    zoom.plot(ns[keep], data["clk_out"][keep], color="#222222", linewidth=0.9, label="CLK_OUT")
    zoom.plot(ns[keep], data["ready"][keep], color="#1f5fbf", linewidth=0.9, label="READY")
    zoom.axvline(clean_at, color="#c0392b", linewidth=0.8, linestyle="--")
    zoom.annotate(f"first clean edge,\n{t_clean:.1f} ns after EN", (clean_at, 0.75), xytext=(-5, 0),
                  textcoords="offset points", fontsize=7, color="#c0392b", ha="right")
    zoom.set_xlim(start, end)
    zoom.set_ylim(-0.1, 1.5)
    zoom.set_xlabel("time (ns)", fontsize=8, labelpad=1)
    zoom.set_ylabel("V", fontsize=8)
    zoom.tick_params(labelsize=8)
    zoom.legend(fontsize=7, loc="upper left", ncol=2)
    footer(figure, f"wake bench, sequencer co-simulated, {bench_source(run, 'wake')}, {label}")
    save(figure, out / "datasheet_wake.png", f"wake bench at {corner}, {label}")


# PHASE NOISE

def plot_phase_noise(model, out, rows):
    required, stretch = limit(rows, "phase_noise", "max"), limit(rows, "phase_noise_typ", "max")
    curves = {c: model_phase_noise(model, c) for c in CORNERS}

    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))
    for corner in CORNERS:
        for code, points in sorted(curves[corner].items()):
            offset, noise = np.array(points).T
            style = "-" if code == min(curves[corner]) else "--"
            axes.semilogx(offset, noise, style, color=COLOURS[corner], linewidth=1.1, label=f"{corner}, code {code}")
    axes.plot([1e6], [required], "v", color="#c0392b", markersize=7, label=f"limit {required:g} dBc/Hz")
    axes.plot([1e6], [stretch], "v", color="#c0392b", markerfacecolor="none", markersize=7,
              label=f"stretch, tt {stretch:g} dBc/Hz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", color="#dddddd", linewidth=0.5)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.set_title("Phase noise, estimate from the phasor model", fontsize=10)
    footer(figure, f"estimate from the phasor model, {Path(model)}/pn_CORNER.csv")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "datasheet_phase_noise.png", "estimate from the phasor model")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the phasor model.")
    parser.add_argument("run", nargs="?", default="build/signoff/rocco", help="run folder of signoff/rocco.toml")
    parser.add_argument("--model", default="build/model", help="folder of the model's CSV files")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"comma-separated, from {','.join(PLOTS)}")
    parser.add_argument("--run-name", help="name of the run for the plots' footers (default: its commit)")
    args = parser.parse_args(argv)

    chosen = [p.strip() for p in args.plots.split(",") if p.strip()]
    unknown = [p for p in chosen if p not in PLOTS]
    if unknown or not chosen:
        parser.error(f"unknown plots {unknown}; choose from {PLOTS}")
    run, out = Path(args.run), Path(args.out)
    try:
        if not (run / "spec").is_dir():
            raise InputError(f"{run}: not a sign-off run folder (no spec/)")
        label = args.run_name or f"signoff run at {run_label(run)}"
        rows, _ = read_config(config_of(run))
        if "trim" in chosen:
            plot_trim(run, args.model, out, label, rows)
        if "wake" in chosen:
            plot_wake(run, out, label)
        if "phase_noise" in chosen:
            plot_phase_noise(args.model, out, rows)
    except InputError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
