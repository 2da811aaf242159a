"""Writes the finder's test records in this folder: python3 tests/cases/make_cases.py.

Each record follows the law 1.44 V / (16 - x) at eight samples per code, with the changes named
below planted in its codes or cut into its text. The law is typed in here rather than imported, so
that a slip in the package's own law shows up in the tests.
"""

from pathlib import Path

HERE = Path(__file__).parent
FULL_SCALE = 1.44


def volts(x):
    return FULL_SCALE / (16 - x)


def positions():
    return [c + (2 * j + 1) / 16 for c in range(15) for j in range(8)] + [15 + 1 / 16]


def edges(shift_steps=None):
    """Transition voltages, each moved by the given number of its local steps."""
    found = {}
    for n in range(1, 16):
        step = volts(min(n, 14) + 1) - volts(min(n, 14))
        found[n] = volts(n) + (shift_steps or {}).get(n, 0) * step
    return found


def codes(vin, at):
    return [sum(v >= at[n] for n in at) for v in vin]


def text(vin, code, declared=None):
    lines = [f"# boaflash detector record, samples={declared or len(vin)}",
             "# written by tests/cases/make_cases.py", "sample,vin_v,code"]
    lines += [f"{k},{v:.9g},{c}" for k, (v, c) in enumerate(zip(vin, code))]
    return "\n".join(lines) + "\n"


def main():
    vin = [volts(x) for x in positions()]
    law = codes(vin, edges())
    cases = {
        "law_ramp.csv": text(vin, law),
        "shift_up_3_tenths_at_5.csv": text(vin, codes(vin, edges({5: 0.3}))),
        "shift_down_3_tenths_at_5.csv": text(vin, codes(vin, edges({5: -0.3}))),
        "shift_5_hundredths_at_4.csv": text(vin, codes(vin, edges({4: 0.05}))),
        "shift_52_hundredths_at_1.csv": text(vin, codes(vin, edges({1: 0.52}))),
        "unequal_2_then_9.csv": text(vin, codes(vin, edges({2: 0.2, 9: 0.4}))),
        "unequal_9_then_2.csv": text(vin, codes(vin, edges({2: 0.4, 9: 0.2}))),
        "short_of_15.csv": text(vin[:-3], law[:-3]),
        "truncated_mid_line.csv": text(vin, law)[:-9],
        "truncated_at_line.csv": text(vin[:100], law[:100], declared=len(vin)),
        "garbled_line.csv": text(vin, law).replace("\n40,", "\n40,0.1O", 1),
    }
    swapped = list(law)
    k = law.index(3)
    swapped[k - 2], swapped[k + 1] = swapped[k + 1], swapped[k - 2]
    cases["swapped_across_3.csv"] = text(vin, swapped)
    cases["descending_law_ramp.csv"] = text(vin[::-1], law[::-1])
    for name, body in cases.items():
        (HERE / name).write_text(body)


if __name__ == "__main__":
    main()
