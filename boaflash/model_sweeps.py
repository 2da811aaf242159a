"""Model sweeps: the model bench's block simulations per mismatch draw, and the model's linearity on each.

`blocks` runs under signoff (model/sweeps.toml, or model/sweeps_log.toml for log5; one run per
corner and draw): the TIA, trim and offset decks of the model bench, which write the draw's
model_params.txt. `tables` then runs model/linearity_tb.sv (built for the variant's comparator
count) on every draw's parameters, finds each transition of its 64-samples-a-code record against
the variant's law as the detector's post does, and writes the tables of the corners over their
draws. A draw whose simulation failed or whose record can't be read is listed and fails the command.
"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import finder, model_blocks, model_params, model_stimulus, offset, record, wave

PARAMS = model_stimulus.PARAMS
LINEARITY_TB = Path("build/model/linearity_tb")
VARIANTS = {"boaflash": model_stimulus.BOAFLASH, "log5": model_stimulus.LOG5}
RECORD = "linearity_record.csv"
TABLES = "tables.txt"
BENCH = "model_blocks"
LIMIT_STEPS = 0.5


class SweepError(RuntimeError):
    pass


# Block simulations, under signoff

def blocks(folder, root, variant=model_stimulus.BOAFLASH):
    command = "python3 -m boaflash.model_sweeps blocks" + ("" if variant is model_stimulus.BOAFLASH else
                                                           f" --variant {variant.name}")
    found = model_blocks.block_parameters(folder, root, command, untrimmed=True, variant=variant)
    found.runner.print_cpu()
    print(f"trim_range_mv = {model_blocks.trim_range_mv(found.values):.3f}")
    print(f"untrimmed_mv = {offset.worst(found.untrimmed)[0] * 1e3:.4f}")
    print(f"residual_mv = {offset.worst(found.trimmed)[0] * 1e3:.4f}")
    print(f"block_cpu_s = {found.runner.cpu_seconds():.1f}")


# Linearity of one parameter file

@dataclasses.dataclass
class Linearity:
    errors: np.ndarray
    offsets: np.ndarray
    code_error: int


def linearity(tb, params, out, variant=model_stimulus.BOAFLASH):
    """Run the linearity bench on a parameter file and find its transitions in the record it writes."""
    if not Path(tb).exists():
        raise SweepError(f"{tb} is missing; `make linearity-tb` (or `make linearity-tb-log`) builds it")
    status = subprocess.run([str(tb), "+verilator+quiet", f"+params={params}", f"+out={out}"],
                            capture_output=True, text=True)
    if status.returncode != 0:
        lines = (status.stdout + status.stderr).strip().splitlines()
        raise SweepError(f"the linearity bench failed on {params} (exit {status.returncode}): "
                         f"{lines[-1] if lines else 'no output'}")
    return transitions(out, variant)


def transitions(path, variant=model_stimulus.BOAFLASH):
    """Each transition's error and signed offset in local steps, and the largest code error, of a record."""
    try:
        kept = record.read(path, top=variant.count)
    except OSError as error:
        raise SweepError(f"{path}: can't be read: {error}") from None
    found = finder.transitions(kept, variant.law)
    return Linearity(np.array([t.error_steps for t in found]), np.array([t.offset_steps for t in found]),
                     finder.code_error_max(kept, variant.law))


# Draws of a signoff run

@dataclasses.dataclass
class Draw:
    corner: str
    seed: str
    folder: Path
    problem: str = ""
    linearity: Linearity = None
    trim_range_mv: float = float("nan")
    cpu_s: float = float("nan")


def run_folders(out):
    """{(corner, seed): folder} of the bench's runs, seed "none" for the nominal run."""
    base = Path(out) / "spec" / BENCH
    if not base.is_dir():
        raise SweepError(f"{base}: no runs of {BENCH}")
    found = {}
    for folder in sorted(path for path in base.rglob("*") if path.is_dir()):
        params = folder / PARAMS
        log = folder / "command.log"
        if not (params.exists() or log.exists()):
            continue
        seed = seed_of(folder)
        corner = corner_of(folder, base)
        found[(corner, seed)] = folder
    return found


def seed_of(folder):
    """The mismatch seed that the run's parameter file or folder name gives, "none" at nominal."""
    params = folder / PARAMS
    if params.exists():
        match = re.search(r"mismatch seed (\S+)", params.read_text(errors="replace").split("\n", 1)[0])
        if match:
            return match.group(1)
    match = re.search(r"_sample_(\d+)$", folder.name)
    return match.group(1) if match else "none"


def corner_of(folder, base):
    params = folder / PARAMS
    if params.exists():
        match = re.search(r"parameters at (\S+) ", params.read_text(errors="replace").split("\n", 1)[0])
        if match:
            return match.group(1)
    return re.sub(r"_sample_\d+$", "", folder.relative_to(base).parts[0])


def last_line(path):
    try:
        lines = Path(path).read_text(errors="replace").strip().splitlines()
    except OSError:
        return f"no {Path(path).name}"
    return lines[-1] if lines else f"{Path(path).name} is empty"


def block_cpu(path):
    """CPU seconds that the run printed, for the record only, so a missing log leaves it out."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return float("nan")
    match = re.search(r"^block_cpu_s = (\S+)$", text, re.MULTILINE)
    return float(match.group(1)) if match else float("nan")


def collect(out, corners, samples, tb, variant=model_stimulus.BOAFLASH):
    """Every expected draw, with its linearity or the reason it has none."""
    folders = run_folders(out)
    draws = []
    for corner in corners:
        for seed in ["none"] + [str(k) for k in range(1, samples + 1)]:
            folder = folders.get((corner, seed))
            draw = Draw(corner, seed, folder)
            draws.append(draw)
            if folder is None:
                draw.problem = "no run"
                continue
            try:
                if not (folder / PARAMS).exists():
                    raise SweepError(f"no {PARAMS}: {last_line(folder / 'command.log')}")
                draw.cpu_s = block_cpu(folder / "command.log")
                values = model_params.read(folder / PARAMS)
                draw.trim_range_mv = model_blocks.trim_range_mv(values)
                draw.linearity = linearity(tb, folder / PARAMS, folder / RECORD, variant)
            except (model_params.ParamsError, SweepError, record.RecordError, finder.FinderError) as error:
                draw.problem = str(error)
    return draws


# Tables

def summary(draws):
    """Per corner over its mismatch draws: the figures of the tables, worst first where a draw is named."""
    rows = []
    for corner in dict.fromkeys(draw.corner for draw in draws):
        done = [d for d in draws if d.corner == corner and d.seed != "none" and d.linearity is not None]
        nominal = next((d for d in draws if d.corner == corner and d.seed == "none" and d.linearity), None)
        row = {"corner": corner, "draws": len(done), "nominal": nominal}
        if done:
            worst = np.array([d.linearity.errors.max() for d in done])
            k = int(np.argmax(worst))
            row.update(worst=worst[k], worst_seed=done[k].seed, mean=float(worst.mean()),
                       sigma=float(worst.std(ddof=1)) if len(done) > 1 else float("nan"),
                       per_n=np.max([d.linearity.errors for d in done], axis=0),
                       code_error=max(d.linearity.code_error for d in done),
                       trim_min=min(d.trim_range_mv for d in done),
                       misses=[(d.seed, n + 1, e) for d in done for n, e in enumerate(d.linearity.errors)
                               if e > LIMIT_STEPS])
            row["draws_over"] = len({seed for seed, _, _ in row["misses"]})
        rows.append(row)
    return rows


def tables(draws, variant=model_stimulus.BOAFLASH):
    rows = summary(draws)
    lines = ["Model linearity over the mismatch draws (transition error in local steps: bracket midpoint",
             "against the law plus half the bracket, 64 samples a code). Worst, mean and sigma are of each",
             "draw's worst transition; code err is the largest code error, trim mV the least trim range each",
             "way, over the comparators and draws; over counts the draws with a transition over the",
             f"specification's {LIMIT_STEPS} step; nominal is the run without mismatch.", ""]
    lines.append(f"{'corner':<8} {'draws':>5} {'worst (seed)':>14} {'mean':>7} {'sigma':>7} {'code err':>8} "
                 f"{'trim mV':>8} {'over':>5} {'nominal':>8}")
    for row in rows:
        nominal = f"{row['nominal'].linearity.errors.max():8.4f}" if row["nominal"] else f"{'-':>8}"
        if row["draws"] == 0:
            lines.append(f"{row['corner']:<8} {0:>5} {'-':>14} {'-':>7} {'-':>7} {'-':>8} {'-':>8} {'-':>5} {nominal}")
            continue
        worst = f"{row['worst']:.4f} ({row['worst_seed']})"
        lines.append(f"{row['corner']:<8} {row['draws']:>5} {worst:>14} {row['mean']:7.4f} {row['sigma']:7.4f} "
                     f"{row['code_error']:>8} {row['trim_min']:8.2f} {row['draws_over']:>5} {nominal}")
    lines += ["", "Worst transition error over the draws, per transition n (steps)", ""]
    done = [row for row in rows if row["draws"]]
    lines.append(f"{'n':>3} " + " ".join(f"{row['corner']:>8}" for row in done))
    for n in variant.law.TRANSITIONS:
        lines.append(f"{n:>3} " + " ".join(f"{row['per_n'][n - 1]:8.4f}" for row in done))
    lines += ["", "Worst transition error of each draw (steps), nominal first", ""]
    for corner in dict.fromkeys(draw.corner for draw in draws):
        figures = [f"{d.linearity.errors.max():.3f}" if d.linearity else "-" for d in draws if d.corner == corner]
        lines.append(f"{corner:<8} " + " ".join(figures))
    lines += ["", f"Transitions over the specification's {LIMIT_STEPS} step"]
    misses = [(row["corner"], *miss) for row in done for miss in row["misses"]]
    lines += [f"  {corner} seed {seed} transition {n}: {error:.4f} steps" for corner, seed, n, error in misses]
    lines += [] if misses else ["  none"]
    lines += ["", "CPU time of the block simulations (s)", "", f"{'corner':<8} {'runs':>5} {'mean':>7} {'most':>7} {'total':>8}"]
    for corner in dict.fromkeys(draw.corner for draw in draws):
        cpu = np.array([d.cpu_s for d in draws if d.corner == corner and np.isfinite(d.cpu_s)])
        if len(cpu):
            lines.append(f"{corner:<8} {len(cpu):>5} {cpu.mean():7.1f} {cpu.max():7.1f} {cpu.sum():8.0f}")
    failed = [d for d in draws if d.problem]
    lines += ["", "Draws without a figure"]
    lines += [f"  {d.corner} seed {d.seed}: {d.problem}" for d in failed] or ["  none"]
    return "\n".join(lines) + "\n", failed


def sweep_tables(out, corners, samples, tb, variant=model_stimulus.BOAFLASH):
    draws = collect(out, corners, samples, tb, variant)
    text, failed = tables(draws, variant)
    (Path(out) / TABLES).write_text(text)
    print(text, end="")
    return not failed


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    block = commands.add_parser("blocks", help="block simulations of one draw, under signoff")
    table = commands.add_parser("tables", help="linearity of every draw of a run, and the tables")
    table.add_argument("out", help="the run's folder, signoff sim's --out")
    table.add_argument("--corners", default="tt,ss_cold,ff_hot")
    table.add_argument("--samples", type=int, default=20)
    one = commands.add_parser("linearity", help="linearity of one parameter file")
    one.add_argument("params")
    one.add_argument("record")
    for command in (block, table, one):
        command.add_argument("--variant", choices=list(VARIANTS), default="boaflash")
    for command in (table, one):
        command.add_argument("--tb", help="the linearity bench (default: the variant's, as `make` builds it)")
    arguments = parser.parse_args(argv)
    variant = VARIANTS[arguments.variant]
    tb = getattr(arguments, "tb", None) or str(variant.testbenches / LINEARITY_TB.name)
    try:
        if arguments.command == "blocks":
            blocks(Path(os.environ.get("SIGNOFF_DIR", ".")), Path.cwd(), variant)
        elif arguments.command == "tables":
            if not sweep_tables(arguments.out, arguments.corners.split(","), arguments.samples, tb, variant):
                sys.exit("model sweeps: some draws have no figure")
        else:
            found = linearity(tb, arguments.params, arguments.record, variant)
            for n, (error, offset) in enumerate(zip(found.errors, found.offsets), start=1):
                print(f"{n:>3} {offset:8.4f} {error:8.4f}")
            print(f"transition_error_steps = {found.errors.max():.4f}")
            print(f"code_error_max = {found.code_error}")
    except (model_stimulus.BenchError, SweepError, wave.WaveError, finder.FinderError, record.RecordError,
            model_params.ParamsError, OSError) as error:
        sys.exit(f"model sweeps: {error}")


if __name__ == "__main__":
    main()
