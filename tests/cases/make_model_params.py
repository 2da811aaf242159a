"""Writes the model's test parameter files in this folder: python3 tests/cases/make_model_params.py.

Every file has the ideal ladder of its variant, 1 mV trim steps and a 0.5 mV half-unit cell:
model_params_NAME.txt the 4-bit variant's 15 comparators on taps (16 - n)/16, and
model_params_log5_NAME.txt the log5 variant's 31 on taps 90 mV / (96 mV x 15^((n - 1)/30)).
The comparator offsets are planted in mV on vos_n = -15.5 mV + offset. An offset of k + 0.5 mV is
trimmed exactly, and one at a whole mV lies on a rounding boundary, which no file uses.
"""

from pathlib import Path

HERE = Path(__file__).parent

TIA = {"tia_rt": 144e3, "tia_voff": 0.0, "tia_vmin": 0.002, "tia_vmax": 1.68,
       "tia_tau": 144e-9}


def ratio_4bit(n):
    return (16 - n) / 16


def ratio_log5(n):
    return 0.09 / (0.096 * 15 ** ((n - 1) / 30))


IDEAL = [0.5, -0.5, 3.5, -4.5, 7.5, -8.5, 11.5, -12.5, 15.5, -15.5, 2.5, -1.5, 5.5, -6.5, 9.5]
ENDS = [15.5, -15.5, 15.48, -15.48, 14.98, 15.02, -14.98, -15.02, 0.02, -0.02, 0.98, 1.02, -0.98, -1.02, 13.97]
ROUNDING = [2.01, 1.99, -2.01, -1.99, 5.02, 4.98, -5.02, -4.98, 9.99, 10.01, -9.99, -10.01, 12.02, -12.98, 3.03]

# log5: the 4-bit lists for comparators 1 to 15, and 16 more of the same kind for 16 to 31.
# IDEAL_LOG5 takes every LSB centre but -14.5.
IDEAL_LOG5 = IDEAL + [-2.5, 1.5, -3.5, 4.5, -5.5, 6.5, -7.5, 8.5, -9.5, 10.5, -10.5, 12.5, -11.5, 13.5, -13.5,
                      14.5]
ENDS_LOG5 = ENDS + [15.49, -15.49, 15.3, -15.3, 14.02, -14.02, 13.98, -13.98, 14.97, -14.97, 15.03, -15.03,
                    1.98, -1.98, 2.02, -2.02]
ROUNDING_LOG5 = ROUNDING + [7.01, 6.99, -7.01, -6.99, 11.02, 10.98, -11.02, -10.98, 13.99, 14.01, -13.99,
                            -14.01, 0.01, -0.01, 8.03, -8.97]

# The shifted files leave comparator 1 0.3 mV above its trimmed threshold, tap 8 1 % high, and the
# TIA's transresistance and offset off nominal, each with a known effect on the transitions.
SHIFTED = "known shifts: comparator 1 trimmed 0.3 mV high, tap 8 1 % high, TIA at 150 kOhm and +4 mV"
SHIFTED_TIA = {"tia_rt": 150e3, "tia_voff": 0.004}

CASES = {
    "ideal": ("offsets on exact LSB centres, so every comparator is trimmed exactly", ratio_4bit, IDEAL, {}, {}),
    "ends": ("both ends of the trim range, and either side of the boundaries next to them", ratio_4bit, ENDS,
             {}, {}),
    "rounding": ("either side of rounding boundaries across the range", ratio_4bit, ROUNDING, {}, {}),
    "shifted": (SHIFTED, ratio_4bit, [0.8] + IDEAL[1:], {8: 0.505}, SHIFTED_TIA),
    "log5_ideal": ("log5, offsets on exact LSB centres, so every comparator is trimmed exactly", ratio_log5,
                   IDEAL_LOG5, {}, {}),
    "log5_ends": ("log5, both ends of the trim range, and either side of the boundaries next to them",
                  ratio_log5, ENDS_LOG5, {}, {}),
    "log5_rounding": ("log5, either side of rounding boundaries across the range", ratio_log5, ROUNDING_LOG5,
                      {}, {}),
    "log5_shifted": (f"log5, {SHIFTED}", ratio_log5, [0.8] + IDEAL_LOG5[1:], {8: 1.01 * ratio_log5(8)},
                     SHIFTED_TIA),
}


def text(about, ratio, offsets_mv, ratios, tia):
    count = len(offsets_mv)
    lines = [f"# boaflash model parameters: {about}",
             "# written by tests/cases/make_model_params.py", f"comparators {count}", "vref 0.09"]
    lines += [f"{name} {value:.9g}" for name, value in {**TIA, **tia}.items()]
    for n in range(1, count + 1):
        lines.append(f"ratio_{n} {ratios.get(n, ratio(n)):.9g}")
    for n, offset in enumerate(offsets_mv, start=1):
        lines.append(f"vos_{n} {(-15.5 + offset) * 1e-3:.9g}")
    for n in range(1, count + 1):
        lines += [f"step_{n}_{k} {2 ** k * 1e-3:.9g}" for k in range(5)]
    lines += [f"half_{n} 0.0005" for n in range(1, count + 1)]
    return "\n".join(lines) + "\n"


def main():
    for name, case in CASES.items():
        (HERE / f"model_params_{name}.txt").write_text(text(*case))


if __name__ == "__main__":
    main()
