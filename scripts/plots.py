"""Draws the datasheet's plots into doc/plot_*.png from signoff sim runs of the driver's benches."""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from signoff_sim import ROOT, sim  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "signoff/driver.toml"
INPUTS = ["circuits", "benches", "layout", "logic", "signoff"]
BAND_V = 0.8e-3
SIZE = (6.4, 4.4)
DPI = 100
PLOT_LIMIT_BYTES = 100_000


class PlotError(Exception):
    pass


def revision():
    """The last commit that changed the inputs of the runs, marked when they have changed since."""
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *INPUTS], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    return f"{commit} with local changes" if changed else commit


def run(bench, corner):
    result, folder = sim(CONFIG, bench, corner, check=False)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {CONFIG} {bench} --corner {corner} failed:\n{result.stdout}{result.stderr}")
    return folder


def stamp(figure, bench, corner, commit):
    figure.text(0.01, 0.005, f"signoff sim {CONFIG} {bench} --corner {corner}, commit {commit}",
                fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > PLOT_LIMIT_BYTES:
        raise PlotError(f"{name} is {size} bytes, above {PLOT_LIMIT_BYTES}")
    print(f"{name}: {size} bytes")


def settle_plot(commit, corner="ss_cold"):
    folder = run("settle", corner)
    time, stimulus, response = measure.read_columns(os.path.join(folder, "settle.txt"), ["time", "vid", "vod"])
    finals = measure.read_finals(os.path.join(folder, "finals.txt"))
    results = measure.settling(time, stimulus, response, band=BAND_V, finals=finals)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE)
    top.plot(time * 1e9, stimulus, color="0.6", label="input, vinp - vinn")
    top.plot(time * 1e9, response, color="C0", label="output at the sampling capacitors")
    top.set_ylabel("differential (V)")
    top.set_xlabel("time (ns)")
    top.legend(loc="center right", fontsize=8)
    top.set_title(f"1.6 V step and its return, {corner}", fontsize=10)

    # error after each edge about the DC solution at the new input level
    for index, result in enumerate(results):
        after = (time >= result["edge"]) & (time <= result["edge"] + 400e-9)
        error = (response[after] - result["final"]) * 1e3
        label = f"{'rising' if result['step'] > 0 else 'falling'} step, {result['settle'] * 1e9:.1f} ns"
        bottom.plot((time[after] - result["edge"]) * 1e9, error, color=f"C{index}", label=label)
        bottom.axvline(result["settle"] * 1e9, color=f"C{index}", linestyle=":", linewidth=1)
    bottom.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="C2", alpha=0.15, label="0.05% band, 0.8 mV")
    bottom.axvline(200, color="C3", linewidth=1, label="200 ns limit")
    bottom.set_ylim(-4, 4)
    bottom.set_xlim(0, 400)
    bottom.set_xlabel("time after the input edge (ns)")
    bottom.set_ylabel("error (mV)")
    bottom.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, "settle", corner, commit)
    save(figure, "plot_settle.png")


def loop_plot(commit, corner="tt"):
    folder = run("loop", corner)
    frequency, gain_db, phase_deg = measure.read_columns(os.path.join(folder, "loop.txt"),
                                                         ["frequency", "tdiff_db", "tdiff_ph"])
    crossings = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if crossings.size == 0:
        raise PlotError("the differential loop gain never falls through 0 dB")
    index = crossings[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_crossover = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    crossover = 10 ** log_crossover
    margin = 180 + np.interp(log_crossover, np.log10(frequency), phase_deg)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.semilogx(frequency, gain_db, color="C0")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.axvline(crossover, color="C3", linestyle=":", linewidth=1)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"differential loop gain, {corner}: crossover {crossover / 1e6:.1f} MHz, "
                  f"phase margin {margin:.1f} deg", fontsize=10)
    bottom.semilogx(frequency, phase_deg, color="C1")
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.axvline(crossover, color="C3", linestyle=":", linewidth=1)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="major", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, "loop", corner, commit)
    save(figure, "plot_loop.png")


def wake_plot(commit, corner="ss_cold"):
    folder = run("wake", corner)
    names = ["time", "en", "vod", "rdy", "pon", "pre"]
    time, enable, response, ready, power_on, preset = measure.read_columns(os.path.join(folder, "wake.txt"), names)
    wake_time, _, _ = measure.wake(time, enable, response, ready, band=BAND_V)
    start = measure.step_edges(time, enable)[0]
    final = response[-1]
    shown = time <= 3e-6

    figure, (pins, output, error) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [1.2, 1, 1]})
    supply = enable.max()
    for offset, (label, trace) in enumerate([("ready", ready), ("preset", preset), ("power_on", power_on),
                                             ("enable", enable)]):
        pins.plot(time[shown] * 1e6, trace[shown] / supply + 1.5 * offset, color=f"C{offset}")
        pins.text(3.02, 1.5 * offset + 0.3, label, fontsize=8, va="center")
    pins.set_yticks([])
    pins.set_title(f"wake-up from enable, {corner}: {wake_time * 1e9:.0f} ns to 0.05%", fontsize=10)

    output.plot(time[shown] * 1e6, response[shown], color="C0")
    output.set_ylabel("output (V)")

    error.plot(time[shown] * 1e6, (response[shown] - final) * 1e3, color="C0")
    error.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="C2", alpha=0.15, label="0.05% band")
    error.axvline((start + wake_time) * 1e6, color="C0", linestyle=":", linewidth=1)
    error.axvline((start + 2e-6) * 1e6, color="C3", linewidth=1, label="2 us limit")
    error.set_ylim(-4, 4)
    error.set_ylabel("error (mV)")
    error.set_xlabel("time (us)")
    error.set_xlim(0, 3)
    error.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 0.94, 1))
    stamp(figure, "wake", corner, commit)
    save(figure, "plot_wake.png")


def main():
    try:
        commit = revision()
        settle_plot(commit)
        loop_plot(commit)
        wake_plot(commit)
    except (PlotError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
