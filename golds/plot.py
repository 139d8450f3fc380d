"""PNG of the proof run: VOUT, load current, and the code with the PSM mode.

Usage: python3 -m golds.plot RAW PNG
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from golds import measure as m  # noqa: E402
from golds.post import VREF, converter_code  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m golds.plot RAW PNG", file=sys.stderr)
        return 2
    raw = m.read_raw(argv[1])
    t = raw.time * 1e6

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5),
                                                 gridspec_kw={"height_ratios": [3, 1, 1.5]})
    top.plot(t, raw["v(vout)"], lw=0.5, color="C0")
    for level in (0.97 * VREF, 1.03 * VREF):
        top.axhline(level, ls="--", lw=0.7, color="gray")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.0, 1.35)

    middle.plot(t, 1e3 * raw["i(vload)"], color="C1")
    middle.set_ylabel("load (mA)")

    bottom.step(t, converter_code(raw), where="post", color="C2", label="code (0 = PSM)")
    bottom.set_ylabel("code")
    bottom.set_yticks(range(6))
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper center", fontsize=8)

    figure.suptitle("GOLDS proof run, tt, extracted stage", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
