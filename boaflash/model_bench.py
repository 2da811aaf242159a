"""Model benches: the real-number model's parameters from block simulations, its own figures, and its agreement with the transistors.

Three block simulations at the corner give the parameters: the TIA's DC points, its step and LED
pulses from the dark, the core's tap ratios, preamp gain and trim steps at fixed trim codes, and
each comparator's threshold before and after the logic's search. `law` (bench model_law) runs the
model under the real logic against the law and the LED loop on it, and checks the model's TIA at
the LED loop's decision times against the transistors'. `agreement` (bench model) bisects the
model's transitions in photocurrent and takes the front end and the core on transistors at
photocurrents a few hundredths to a quarter of a local step either side of each of them. `log5`
(bench log5_model) does both for the 5-bit logarithmic variant from one set of block simulations,
with the transistors taken about transitions 1, 8, 16, 24 and 31 unless told otherwise.
"""

import argparse
import os
import sys
from pathlib import Path

from . import finder, model_params, wave
from .model_stimulus import BOAFLASH, BenchError, LOG5, PARAMS, TRANSITIONS
from .model_blocks import block_parameters, trim_range_mv
from .model_run import LED_FIGURES, law_figures
from .model_agreement import agreement_figures, worst


# the ramp's transitions, "all" or a list such as 1,8,16,24,31, where the bench is not told otherwise
RAMP_ENV = "MODEL_RAMP_TRANSITIONS"


def print_figures(blocks, law_found=None, agreement=None, numbers=None):
    """The bench's figures, each as name = value."""
    blocks.runner.print_cpu()
    if law_found is not None:
        print(f"law_error_steps = {worst(law_found.law_error)[0]:.4f}")
        print(f"model_cal_cycles = {law_found.model.cal_cycles}")
        print(f"trim_range_mv = {trim_range_mv(blocks.values):.3f}")
        print(f"tia_decision_error_steps = {float(law_found.decision_errors.max()):.4f}")
        for name in LED_FIGURES:
            print(f"{name} = {law_found.led[name]}")
    if agreement is not None:
        figure, n = worst(agreement, numbers)
        print(f"agreement_worst_transition = {n}")
        print(f"agreement_steps = {figure:.4f}")


def run_law(folder, root, numbers):
    """model_law: the model against the law, its trim range, its TIA at the LED loop's decisions, and the LED loop."""
    blocks = block_parameters(folder, root, "python3 -m boaflash.model_bench law")
    print_figures(blocks, law_found=law_figures(blocks, folder, BOAFLASH))


def run_agreement(folder, root, numbers):
    """model: the model's transitions in photocurrent against the front end and core on transistors."""
    blocks = block_parameters(folder, root, "python3 -m boaflash.model_bench agreement")
    model = blocks.runner.model(folder / PARAMS, folder / TRANSITIONS)
    print_figures(blocks, agreement=agreement_figures(blocks, model, numbers, BOAFLASH), numbers=numbers)


def run_log5(folder, root, numbers):
    """log5_model: the log5 variant's model against its law and LED loop, and against its transistors
    in photocurrent about the transitions numbered, from one set of block simulations."""
    blocks = block_parameters(folder, root, "python3 -m boaflash.model_bench log5", variant=LOG5)
    found = law_figures(blocks, folder, LOG5)
    agreement = agreement_figures(blocks, found.model, numbers, LOG5)
    print(f"ramp_transitions = {len(numbers)}")
    print_figures(blocks, found, agreement, numbers)


BENCHES = {"law": (run_law, BOAFLASH), "agreement": (run_agreement, BOAFLASH), "log5": (run_log5, LOG5)}


def ramp_numbers(text, variant):
    """The ramp's transitions from "all", "" (the variant's own) or a comma list."""
    if not text:
        return list(variant.ramp)
    if text == "all":
        return list(variant.law.TRANSITIONS)
    try:
        numbers = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise BenchError(f"the ramp's transitions {text!r} are not 'all' or numbers such as 1,8,16") from None
    if not numbers or numbers[0] < 1 or numbers[-1] > variant.count:
        raise BenchError(f"the ramp's transitions {text!r} are not among 1 to {variant.count}")
    return numbers


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--transitions", default=os.environ.get(RAMP_ENV, ""),
                        help=f"the ramp's transitions: all, or a list such as 1,8,16,24,31 (default ${RAMP_ENV}, "
                             "or every transition for the 4-bit and 1,8,16,24,31 for log5)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    run, variant = BENCHES[arguments.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder, Path.cwd(), ramp_numbers(arguments.transitions, variant))
    except (BenchError, wave.WaveError, finder.FinderError, model_params.ParamsError, OSError) as error:
        sys.exit(f"model bench: {error}")


if __name__ == "__main__":
    main()
