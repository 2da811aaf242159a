"""Block simulations of the front end and the core, and the model's parameters that they give."""

import dataclasses
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import model_params, offset, wave
from .model_stimulus import (
    BITS, BOAFLASH, BenchError, COMPARATORS, GAIN_DELTA, PARAMS, PERIOD, STEP_EDGE, STEP_PAIRS, TIA_LEVELS,
    TIA_READ, TIA_STEP_END, TRIM_CONDITIONS, core_include, logic_include, offset_include, offset_plan, preamp_name,
    tia_include, trim_include, trim_times)
from .model_run import LED_OUT, LED_TRACE, read_led, read_transitions


CELLS = ("core", "frontend")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"no such vector|Unable to open|^Undefined parameter|can't find|is not a valid")


# Runs

class Runner:
    def __init__(self, folder, header, netlist, root, variant=BOAFLASH):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.variant = variant
        self.cpu = []

    def child_cpu(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def deck(self, name, include_text, core_text):
        """Write the template benches/NAME.sp with the corner's header and netlist, its include, and
        the core's instance with the vectors that the deck writes (NAME_core.inc)."""
        template = (self.root / "benches" / f"{name}.sp").read_text().split("\n", 1)
        (self.folder / f"{name}.inc").write_text(include_text)
        (self.folder / f"{name}_core.inc").write_text(core_text)
        text = f"{template[0]}\n.include {self.header}\n.include {self.netlist}\n{template[1]}"
        (self.folder / f"{name}.sp").write_text(text)

    def ngspice(self, name):
        before = self.child_cpu()
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        cpu = self.child_cpu() - before
        text = log.read_text(errors="replace")
        points = re.search(r"time_points = (\S+)", text)
        points = int(float(points.group(1))) if points else None
        self.cpu.append((name, cpu, points))
        print(f"# {name}: {cpu:.1f} s CPU, {points} time points")
        bad = [line for line in text.splitlines() if ERROR.search(line)]
        if status != 0 or bad:
            raise BenchError(f"ngspice {name} failed (exit {status}): {'; '.join(bad[:3]) or 'see ' + log.name}")
        return wave.read(self.folder / f"{name}_waves.txt")

    def testbench(self, path, what, arguments):
        """Run one of the model's testbenches, with its CPU time, from the run's folder."""
        tb = self.root / path
        if not tb.exists():
            raise BenchError(f"{path} is missing; `make all` builds it")
        name = tb.name
        before = self.child_cpu()
        with open(self.folder / f"{name}.log", "w") as stream:
            status = subprocess.run([str(tb), "+verilator+quiet", *arguments], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        self.cpu.append((name, self.child_cpu() - before, None))
        if status != 0:
            log = (self.folder / f"{name}.log").read_text(errors="replace").strip().splitlines()
            raise BenchError(f"{what} failed (exit {status}): {log[-1] if log else 'no output'}")

    def model(self, params, out):
        self.testbench(self.variant.model_tb, "the model's run", [f"+params={params}", f"+out={out}"])
        return read_transitions(out, self.variant.count)

    def led_loop(self, params):
        self.testbench(self.variant.led_tb, "the LED loop's run",
                       [f"+params={params}", f"+out={LED_OUT}", f"+trace={LED_TRACE}"])
        return read_led(self.folder / LED_OUT)

    def cpu_seconds(self):
        return sum(cpu for _, cpu, _ in self.cpu)

    def print_cpu(self):
        total = self.cpu_seconds()
        print("# CPU: " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu, _ in self.cpu)
              + f"; {total:.1f} s ({total / 60:.2f} min) in all")


def environment(variant=BOAFLASH):
    """Whether the core and the front end in the corner's netlist are schematics or extractions."""
    # SPICE_USERINIT_DIR carries signoff's ngspice settings, among them the kit's compatibility mode
    wanted = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
              "SPICE_USERINIT_DIR"]
    missing = [name for name in wanted if not os.environ.get(name)]
    cells = (variant.core, "frontend")
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff with cell = [{', '.join(cells)}]")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    absent = [cell for cell in cells if f".subckt {cell} " not in netlist]
    if absent:
        raise BenchError(f"the netlist holds no {', '.join(absent)}; the bench needs cell = [{', '.join(cells)}]")
    return {name: "schematic" if f"\n.subckt {inner} " in netlist else "extracted"
            for name, inner in (("core", "slice"), ("frontend", "tia"))}


# Parameters

def settle_tau(time, out, start, end):
    """Time from the step to 1/e of it left, the TIA's settling as one time constant.

    The closed loop rings a little (about 4 % overshoot at tt), so no single exponential fits its
    tail, and the 63 % point stands for it. The final value is read TIA_READ before end.
    """
    final = np.interp(end - TIA_READ, time, out)
    grid = np.arange(start, end - TIA_READ, 1e-9)
    error = np.interp(grid, time, out) - final
    if error[0] == 0:
        raise BenchError("the TIA's output did not move at the step")
    inside = np.flatnonzero(np.abs(error) <= abs(error[0]) / np.e)
    if len(inside) == 0:
        raise BenchError("the TIA's output never came within 1/e of its final value")
    return float(grid[inside[0]] - start)


def tia_params(waves):
    """Transresistance and offset through 1 and 8 uA, the output at 0 and 20 uA, and the settling."""
    reads = [time - TIA_READ for time, _ in TIA_LEVELS[1:]]
    out = wave.at(waves, "out", reads)
    levels = {current: v for (_, current), v in zip(TIA_LEVELS, out)}
    rt = (levels[8e-6] - levels[1e-6]) / 7e-6
    step = TIA_LEVELS[-1][0] + STEP_EDGE / 2
    return {
        "tia_rt": rt,
        "tia_voff": levels[1e-6] - rt * 1e-6,
        "tia_vmin": levels[0.0],
        "tia_vmax": levels[20e-6],
        "tia_tau": settle_tau(waves["time"], waves["out"], step, TIA_STEP_END),
    }


def trim_params(waves, schematic=False, count=COMPARATORS):
    """Tap ratios, and each slice's gain, trim steps and half-unit cell, as thresholds of tap minus vref."""
    times = dict(zip([name for name, *_ in TRIM_CONDITIONS], trim_times()))
    vin = wave.at(waves, "in", [times["base"]])[0]
    if vin <= 0:
        raise BenchError(f"the ladder input is at {vin} V")
    found = {"vref": float(wave.at(waves, "vref", [times["base"]])[0])}
    for n in range(1, count + 1):
        found[f"ratio_{n}"] = float(wave.at(waves, f"xcore.tap{n}", [times["base"]])[0] / vin)
    gains = []
    for n in range(1, count + 1):
        plus = wave.at(waves, preamp_name(n, "p", schematic), list(times.values()))
        minus = wave.at(waves, preamp_name(n, "n", schematic), list(times.values()))
        out = dict(zip(times, plus - minus))
        gain = (out["gain_up"] - out["gain_down"]) / (2 * GAIN_DELTA)
        if gain <= 0:
            raise BenchError(f"slice {n}'s preamp output falls as vcal rises (gain {gain:.3g})")
        gains.append(gain)
        for k, (before, after) in enumerate(STEP_PAIRS):
            found[f"step_{n}_{k}"] = float(-(out[after] - out[before]) / gain)
        found[f"half_{n}"] = float((out["half"] - out["base"]) / gain)
    return found, np.array(gains)


def codes_at(waves, vdd, time, count=COMPARATORS):
    """Each comparator's trim code at one time, from the logic's outputs."""
    codes = np.zeros(count, dtype=int)
    for bit in range(BITS * count):
        high = wave.at(waves, f"trim{bit}", [time])[0] > vdd / 2
        codes[bit // BITS] += int(high) << (bit % BITS)
    return codes


def code_bits(code):
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


def offset_results(waves, vdd, plan, count=COMPARATORS):
    """Untrimmed (when planned) and trimmed threshold brackets, and the codes that the logic's search found.

    cal_done rises on the rising edge after the first decision taken with cal low, which is when
    the trims are final, so it must be high when the first trimmed sample's decision is read.
    """
    first = plan.fine_times[0]
    if wave.at(waves, "cal_done", [first + 0.9 * PERIOD])[0] < vdd / 2:
        raise BenchError("calibration had not finished by the first trimmed sample")
    untrimmed = offset.thresholds(waves, plan.coarse_times, vdd, "untrimmed", count) if len(plan.coarse) else None
    trimmed = offset.thresholds(waves, plan.fine_times, vdd, "trimmed", count)
    return untrimmed, trimmed, codes_at(waves, vdd, first, count)


def offsets(steps, trimmed, codes):
    """vos_n, so that the model's threshold at the found code, half-unit cell off, is the measured one."""
    return {f"vos_{n}": float(np.mean(trimmed[n - 1]) - code_bits(codes[n - 1]) @ steps[n - 1])
            for n in range(1, len(codes) + 1)}


def comparators(values):
    return range(1, int(values["comparators"]) + 1)


def step_matrix(values):
    return np.array([[values[f"step_{n}_{k}"] for k in range(BITS)] for n in comparators(values)])


def untrimmed_prediction(values):
    """The model's threshold at code 10000 with the half-unit cell on, as in reset."""
    return np.array([values[f"vos_{n}"] + values[f"step_{n}_4"] - values[f"half_{n}"] for n in comparators(values)])


def trim_range_mv(values):
    """Least trim range over the comparators, in mV each way: half the sum of the five bit steps."""
    return min(sum(values[f"step_{n}_{k}"] for k in range(BITS)) / 2 for n in comparators(values)) * 1e3


def print_parameters(values, gains, untrimmed, trimmed, codes):
    print(f"TIA: {values['tia_rt'] / 1e3:.2f} kOhm, offset {values['tia_voff'] * 1e3:.3f} mV, "
          f"{values['tia_vmin'] * 1e3:.2f} to {values['tia_vmax']:.4f} V, time constant {values['tia_tau'] * 1e9:.1f} ns")
    print(f"{'n':>3} {'ratio':>9} {'gain':>6} {'step0':>7} {'step1':>7} {'step2':>7} {'step3':>7} "
          f"{'step4':>7} {'half':>6} {'code':>5} {'trimmed':>8} {'vos':>8}  (mV)")
    for n in comparators(values):
        steps = " ".join(f"{values[f'step_{n}_{k}'] * 1e3:7.3f}" for k in range(BITS))
        print(f"{n:>3} {values[f'ratio_{n}']:9.6f} {gains[n - 1]:6.2f} {steps} {values[f'half_{n}'] * 1e3:6.3f} "
              f"{codes[n - 1]:>5} {np.mean(trimmed[n - 1]) * 1e3:8.3f} {values[f'vos_{n}'] * 1e3:8.3f}")
    if untrimmed is None:
        return
    predicted = untrimmed_prediction(values)
    print("# check: untrimmed threshold (code 10000, half-unit cell on) against the model, mV")
    print(f"{'n':>3} {'measured':>9} {'bracket':>8} {'model':>8} {'difference':>11}")
    for n in comparators(values):
        middle, half = np.mean(untrimmed[n - 1]), abs(np.diff(untrimmed[n - 1])[0]) / 2
        print(f"{n:>3} {middle * 1e3:9.2f} {half * 1e3:8.2f} {predicted[n - 1] * 1e3:8.3f} "
              f"{(predicted[n - 1] - middle) * 1e3:11.3f}")


# The three decks

@dataclasses.dataclass
class Blocks:
    runner: Runner
    values: dict
    untrimmed: np.ndarray
    trimmed: np.ndarray
    codes: list
    tia_waves: dict


def block_parameters(folder, root, command, untrimmed=False, variant=BOAFLASH):
    """The TIA, trim and offset decks at the corner, and the parameter file that they give."""
    kinds = environment(variant)
    schematic = kinds["core"] == "schematic"
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, variant)
    (folder / "model_logic.inc").write_text(logic_include(root, variant))

    runner.deck("model_tia", tia_include(variant.tia_max_step), core_include("model_tia", variant))
    tia_waves = runner.ngspice("model_tia")
    values = {"comparators": variant.count, **tia_params(tia_waves)}
    runner.deck("model_trim", trim_include(), core_include("model_trim", variant, schematic))
    found, gains = trim_params(runner.ngspice("model_trim"), schematic, variant.count)
    values.update(found)
    plan = offset_plan(untrimmed, variant)
    clock = "clk" if plan.core_clock is None else "clk_core"
    runner.deck("model_offset", offset_include(plan), core_include("model_offset", variant, clock=clock))
    untrimmed, trimmed, codes = offset_results(runner.ngspice("model_offset"), vdd, plan, variant.count)
    values.update(offsets(step_matrix(values), trimmed, codes))

    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    title = "boaflash" if variant is BOAFLASH else f"boaflash {variant.name}"
    model_params.write(folder / PARAMS, values, [
        f"{title} model parameters at {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd:g} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C), mismatch seed {seed}",
        f"Generated by `{command}` from its block simulations of the {kinds['frontend']} front end "
        f"and the {kinds['core']} core"])
    print_parameters(values, gains, untrimmed, trimmed, codes)
    return Blocks(runner, values, untrimmed, trimmed, codes, tia_waves)
