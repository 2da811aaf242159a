"""Writes the model's test parameter files in this folder: python3 tests/cases/make_model_params.py.

Every file has the ideal ladder, 1 mV trim steps and a 0.5 mV half-unit cell. The comparator
offsets are planted in mV on vos_n = -15.5 mV + offset. An offset of k + 0.5 mV is trimmed
exactly, and one at a whole mV lies on a rounding boundary, which no file uses.
"""

from pathlib import Path

HERE = Path(__file__).parent

TIA = {"tia_rt": 144e3, "tia_voff": 0.0, "tia_vmin": 0.002, "tia_vmax": 1.68,
       "tia_tau": 144e-9}

CASES = {
    "ideal": ("offsets on exact LSB centres, so every comparator is trimmed exactly",
              [0.5, -0.5, 3.5, -4.5, 7.5, -8.5, 11.5, -12.5, 15.5, -15.5,
               2.5, -1.5, 5.5, -6.5, 9.5],
              {}, {}),
    "ends": ("both ends of the trim range, and either side of the boundaries next to them",
             [15.5, -15.5, 15.48, -15.48, 14.98, 15.02, -14.98, -15.02, 0.02, -0.02,
              0.98, 1.02, -0.98, -1.02, 13.97],
             {}, {}),
    "rounding": ("either side of rounding boundaries across the range",
                 [2.01, 1.99, -2.01, -1.99, 5.02, 4.98, -5.02, -4.98, 9.99, 10.01,
                  -9.99, -10.01, 12.02, -12.98, 3.03],
                 {}, {}),
    # Comparator 1 left 0.3 mV above its trimmed threshold, tap 8 1 % high, and the TIA's
    # transresistance and offset off nominal, each with a known effect on the transitions.
    "shifted": ("known shifts: comparator 1 trimmed 0.3 mV high, tap 8 1 % high, "
                "TIA at 150 kOhm and +4 mV",
                [0.8, -0.5, 3.5, -4.5, 7.5, -8.5, 11.5, -12.5, 15.5, -15.5,
                 2.5, -1.5, 5.5, -6.5, 9.5],
                {8: 0.505}, {"tia_rt": 150e3, "tia_voff": 0.004}),
}


def text(about, offsets_mv, ratios, tia):
    lines = [f"# boaflash model parameters: {about}",
             "# written by tests/cases/make_model_params.py", "vref 0.09"]
    lines += [f"{name} {value:.9g}" for name, value in {**TIA, **tia}.items()]
    for n in range(1, 16):
        lines.append(f"ratio_{n} {ratios.get(n, (16 - n) / 16):.9g}")
    for n, offset in enumerate(offsets_mv, start=1):
        lines.append(f"vos_{n} {(-15.5 + offset) * 1e-3:.9g}")
    for n in range(1, 16):
        lines += [f"step_{n}_{k} {2 ** k * 1e-3:.9g}" for k in range(5)]
    lines += [f"half_{n} 0.0005" for n in range(1, 16)]
    return "\n".join(lines) + "\n"


def main():
    for name, case in CASES.items():
        (HERE / f"model_params_{name}.txt").write_text(text(*case))


if __name__ == "__main__":
    main()
