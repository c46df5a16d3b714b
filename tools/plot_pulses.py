# ------------------------------------------------------------------------------
# plot_pulses.py: plot of the pulses bench at tt
# ------------------------------------------------------------------------------
"""Plot the pulses bench's output at tt into doc/pulses_tt.png (generated file)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dowsefe import read_table  # noqa: E402

RUN = "build/signoff/dowsefe.sim.pulses/spec/pulses/tt/pulses.txt"
PICTURE = "doc/pulses_tt.png"


def main():
    data = read_table(RUN, ["time", "v(out0)", "v(out1)", "v(xc1.pre_hi)"])
    time_us = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time_us, data["v(out0)"], label="out, 0 nA")
    top.plot(time_us, data["v(out1)"], label="out, 1 nA")
    top.set_ylabel("out (V)")
    top.legend(loc="lower left", fontsize=8)
    bottom.plot(time_us, data["v(xc1.pre_hi)"], color="tab:green")
    bottom.set_ylabel("pre_hi, 1 nA (V)")
    bottom.set_xlabel("time (us); 1,000, 25,000 and 250,000 e at 5, 45 and 85 us")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle("dowsefe pulses bench, tt, core extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=80)
    print(f"wrote {PICTURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
