"""Writes the model sweeps' test records in this folder: python3 tests/cases/make_sweep_cases.py.

Each record follows the law 1.44 V / (16 - x) at 64 samples a code, at the positions of
model/linearity_tb.sv, with the transitions moved by the local steps named below. The law is typed
in here rather than imported, so that a slip in the package's own law shows up in the tests.
"""

from pathlib import Path

HERE = Path(__file__).parent
FULL_SCALE = 1.44
PER_CODE = 64
SAMPLES = 15 * PER_CODE + 4


def volts(x):
    return FULL_SCALE / (16 - x)


def edges(shift_steps=None):
    found = {}
    for n in range(1, 16):
        step = volts(min(n, 14) + 1) - volts(min(n, 14))
        found[n] = volts(n) + (shift_steps or {}).get(n, 0) * step
    return found


def text(shift_steps=None):
    vin = [volts((k + 0.5) / PER_CODE) for k in range(SAMPLES)]
    at = edges(shift_steps)
    lines = [f"# boaflash detector record, samples={SAMPLES}", "# written by tests/cases/make_sweep_cases.py",
             "sample,vin_v,code"]
    lines += [f"{k},{v:.9g},{sum(v >= at[n] for n in at)}" for k, v in enumerate(vin)]
    return "\n".join(lines) + "\n"


def main():
    law = text()
    cases = {
        "sweep_law.csv": law,
        "sweep_up_1_tenth_at_7.csv": text({7: 0.1}),
        "sweep_down_1_tenth_at_12.csv": text({12: -0.1}),
        "sweep_unequal_3_then_11.csv": text({3: 0.3, 11: 0.15}),
        "sweep_unequal_11_then_3.csv": text({3: 0.15, 11: 0.3}),
        "sweep_garbled.csv": law.replace("\n500,", "\n500,0.7x", 1),
        "sweep_truncated.csv": law[:len(law) // 2],
    }
    for name, body in cases.items():
        (HERE / name).write_text(body)


if __name__ == "__main__":
    main()
