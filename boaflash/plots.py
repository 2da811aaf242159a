"""The datasheet's plots, from the folders that signoff's runs and the LED loop leave behind.

    python3 -m boaflash.plots --detector build/signoff/boaflash --tia RUN --led build/led_loop --out doc
    python3 -m boaflash.plots --detector-log build/signoff/detector_log --out doc
    python3 -m boaflash.plots --sleep build/signoff/boaflash --out doc
"""

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import law, law_log, record, wake, wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.4)
DPI = 100


class PlotError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Detector:
    """Where a variant's detector runs leave their records and transition tables, and its plots' names."""
    law: object
    bench: str
    record: str
    post_log: str
    suffix: str


FOUR_BIT = Detector(law, "detector", "detector_record.csv", "post.log", "")
LOG5 = Detector(law_log, "detector_log", "log5_record.csv", "command.log", "_log5")


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of {bench} at {corner}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def transfer(root, out, detector=FOUR_BIT):
    """Code against ladder-input voltage at each corner, with the law."""
    figure, axes = plt.subplots(figsize=SIZE)
    grid = np.geomspace(0.085, 1.6, 2000)
    top = len(detector.law.TRANSITIONS)
    axes.step(grid * 1e3, detector.law.law_code(grid), where="post", color="0.6", linewidth=3, label="law")
    for corner in CORNERS:
        taken = record.read(run_folder(root, detector.bench, corner) / detector.record, top=top)
        axes.step(taken.vin * 1e3, taken.code, where="post", color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("ladder input (mV)")
    axes.set_ylabel("code")
    axes.set_yticks(range(0, top + 1, 3 if top < 20 else 5))
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, out / f"transfer{detector.suffix}.png")


def transition_errors(post_log, law=law):
    """Each transition's error in local steps (upper bound) from the detector's post log."""
    errors = {}
    for line in Path(post_log).read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0].isdigit() and int(fields[0]) in law.TRANSITIONS:
            errors[int(fields[0])] = float(fields[5])
    if sorted(errors) != list(law.TRANSITIONS):
        raise PlotError(f"{post_log}: the transition table is not complete")
    return errors


def transition_error(root, out, detector=FOUR_BIT):
    """Transition error per comparator at each corner and mismatch sample."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folders = sorted((Path(root) / "spec" / detector.bench).glob(f"{corner}*"))
        if not folders:
            raise PlotError(f"{root}: no {detector.bench} run at {corner}")
        for k, folder in enumerate(folders):
            errors = transition_errors(folder / detector.post_log, detector.law)
            axes.plot(list(errors), list(errors.values()), "o-" if k == 0 else ".:", color=COLOURS[corner],
                      markersize=4, linewidth=1, label=corner if k == 0 else None)
    axes.axhline(0.5, color="k", linewidth=1)
    axes.axhline(0.25, color="k", linewidth=1, linestyle="--")
    axes.set_xlabel("transition n")
    axes.set_ylabel("error (local steps)")
    top = len(detector.law.TRANSITIONS)
    axes.set_xticks(range(1, top + 1, 1 if top < 20 else 2))
    axes.set_ylim(0, 0.55)
    axes.legend(fontsize=8, title="solid nominal, dotted mismatch", title_fontsize=7)
    axes.grid(True, alpha=0.3)
    save(figure, out / f"transition_error{detector.suffix}.png")


def loop_gain(path):
    """Frequency and loop gain in dB from a wrdata table of an AC run."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: can't be read: {error}") from None
    if names[:2] != ["frequency", "loop_db"] or rows.shape[1] != len(names) or len(rows) < 2:
        raise PlotError(f"{path}: not a table of frequency and loop_db")
    return rows[:, 0], rows[:, 1]


def tia(root, out):
    """TIA output after the 0.67 to 10 uA step, and loop gain at both photocurrents."""
    figure, (step, loop) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        waves = wave.read(run_folder(root, "tia_step", corner) / "tia_step_waves.txt")
        keep = (waves["time"] >= 1.5e-6) & (waves["time"] <= 4.5e-6)
        step.plot(waves["time"][keep] * 1e6, waves["out"][keep], color=COLOURS[corner], linewidth=1, label=corner)
        for name, style in (("tia_loop_low.txt", ":"), ("tia_loop_high.txt", "-")):
            frequency, gain = loop_gain(run_folder(root, "tia_loop", corner) / name)
            loop.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=1,
                          label=f"{corner}, {'10' if 'high' in name else '0.67'} uA")
    step.set_xlabel("time (us)")
    step.set_ylabel("TIA output (V)")
    step.legend(fontsize=8)
    step.grid(True, alpha=0.3)
    loop.axhline(0, color="k", linewidth=0.8)
    loop.set_xlabel("frequency (Hz)")
    loop.set_ylabel("loop gain (dB)")
    loop.set_ylim(-40, 100)
    loop.legend(fontsize=6)
    loop.grid(True, which="both", alpha=0.3)
    save(figure, out / "tia.png")


def led_loop(folder, out):
    """Photocurrent and code over the synthetic pulse train."""
    rows = list(csv.DictReader(open(Path(folder) / "trace.csv")))
    if not rows:
        raise PlotError(f"{folder}/trace.csv: empty")
    time = np.array([float(r["time_s"]) for r in rows])
    current = np.array([float(r["photocurrent_ua"]) for r in rows])
    code = np.array([int(r["code"]) for r in rows])
    step = (time >= 2.0 - 5e-6) & (time < 2.0 + 20e-6)
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    whole.plot(time[~step], current[~step], color="tab:blue", linewidth=0.8)
    whole.set_xlabel("time (s)")
    whole.set_ylabel("photocurrent (uA)")
    whole.grid(True, alpha=0.3)
    whole.set_title("PPG, perfusion step at 1 s, motion 3:1 at 2 s", fontsize=8)
    zoom.step((time[step] - 2.0) * 1e6, code[step], where="post", color="tab:red", label="code acted on")
    zoom.axhline(12, color="0.5", linestyle="--", linewidth=0.8)
    twin = zoom.twinx()
    twin.step((time[step] - 2.0) * 1e6, current[step], where="post", color="tab:blue", linewidth=0.8)
    twin.set_ylabel("photocurrent (uA)")
    zoom.set_xlabel("pulses after the motion step")
    zoom.set_ylabel("code")
    zoom.legend(fontsize=7, loc="lower right")
    save(figure, out / "led_loop.png")


def figures_of(folder, names):
    """Figures printed as name = value in a run's logs."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.exists():
            raise PlotError(f"{path}: missing")
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() in names:
                try:
                    found[fields[0].strip()] = float(fields[1].split()[0])
                except (ValueError, IndexError):
                    raise PlotError(f"{path}: {line!r} is garbled") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{folder}: no {', '.join(missing)}")
    return found


def sleep_timing(root, out):
    """Sleep, clk, the LED, ready, the ladder input and vbt about the wake, from the wake run at tt."""
    folder = run_folder(root, "wake", "tt")
    waves = wave.read(folder / "wake_waves.txt")
    t = wake.timing(wake.BOAFLASH)
    keep = (waves["time"] >= t.sleep_rise - 3e-6) & (waves["time"] <= t.post[-1] + 1e-6)
    time = waves["time"][keep] * 1e6
    final = wave.at(waves, "xtop.vbt", [t.pre[-1]])[0]
    # the LED from the stimulus: lit wherever the photocurrent has a level
    corners = wake.photocurrent(wake.BOAFLASH)
    led_time = np.array([c[0] for c in corners]) * 1e6
    led = np.array([0.0 if c[1] is None else 1.0 for c in corners])
    figure, axes = plt.subplots(6, 1, figsize=(SIZE[0] * 1.4, SIZE[1] * 1.8), sharex=True,
                                gridspec_kw={"height_ratios": [1, 1, 1, 1, 2, 2]})
    for axis, name in zip(axes[:4], ("sleep", "clk", "LED", "ready")):
        if name == "LED":
            axis.plot(led_time, led, color="k", linewidth=0.8)
        else:
            axis.plot(time, waves[name][keep], color="k", linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.set_yticks([])
    axes[4].plot(time, waves["tia_out"][keep], color="tab:blue", linewidth=0.8)
    axes[4].set_ylabel("ladder input (V)")
    axes[5].plot(time, (waves["xtop.vbt"][keep] - final) * 1e3, color="tab:red", linewidth=0.8)
    axes[5].set_ylim(-5, 5)
    axes[5].set_ylabel("vbt - final (mV)")
    axes[5].set_xlabel("time (us)")
    axes[0].set_xlim(time[0], time[-1])
    for axis in axes:
        axis.axvline(t.light * 1e6, color="0.5", linestyle=":", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    axes[0].set_title("sleep with the clock stopped; LED lit 1.2 us before the first valid decision (dotted)",
                      fontsize=8)
    save(figure, out / "sleep_timing.png")


PULSE = 2e-6        # awake time of an LED pulse after the wake: two clock periods


def average_power(root, out):
    """Average analog power against LED pulse rate from each corner's wake run: the wake's energy and
    one pulse at the active power, and the standby current between pulses."""
    rates = np.geomspace(25, 1000, 60)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(root, "wake", corner)
        found = figures_of(folder, ("active_mw", "standby_ua", "wake_energy_nj", "ready_after_fall_us"))
        # sleep is driven to the corner's supply
        vdd = float(wave.read(folder / "wake_waves.txt")["sleep"].max())
        awake = found["ready_after_fall_us"] * 1e-6 + PULSE
        energy = found["wake_energy_nj"] * 1e-9 + found["active_mw"] * 1e-3 * PULSE
        power = rates * energy + (1 - rates * awake) * found["standby_ua"] * 1e-6 * vdd
        axis.loglog(rates, power * 1e6, color=COLOURS[corner], label=corner)
    axis.set_xlabel("LED pulses a second")
    axis.set_ylabel("average analog power (uW)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "average_power.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--detector", help="a signoff folder with detector runs at the three corners")
    parser.add_argument("--tia", help="a signoff folder with tia_step and tia_loop runs at the three corners")
    parser.add_argument("--led", help="the LED loop's output folder (make led-loop)")
    parser.add_argument("--detector-log", help="a signoff folder with detector_log runs at the three corners "
                        "(make detector-log)")
    parser.add_argument("--sleep", help="a signoff folder with wake runs at the three corners")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    four_bit = (arguments.detector, arguments.tia, arguments.led)
    if any(four_bit) and not all(four_bit):
        parser.error("the 4-bit plots need --detector, --tia and --led together")
    if not any(four_bit) and not arguments.detector_log and not arguments.sleep:
        parser.error("nothing to plot")
    out = Path(arguments.out)
    try:
        if all(four_bit):
            transfer(arguments.detector, out)
            transition_error(arguments.detector, out)
            tia(arguments.tia, out)
            led_loop(arguments.led, out)
        if arguments.detector_log:
            transfer(arguments.detector_log, out, LOG5)
            transition_error(arguments.detector_log, out, LOG5)
        if arguments.sleep:
            sleep_timing(arguments.sleep, out)
            average_power(arguments.sleep, out)
    except (PlotError, record.RecordError, wave.WaveError, OSError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
