"""Wake-up and ripple plots"""

import sys

import numpy as np

from nbias import measure, rawfile

TARGET_V = -1.000
BAND_V = 0.060


def plot(wakeup_path, regulate_path, wakeup_png, ripple_png):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Plot the wake-up
    print(f"reading {wakeup_path}")
    wake = rawfile.read(wakeup_path)
    time = rawfile.vector(wake, "time")
    enabled = measure.first_crossing(time, rawfile.vector(wake, "v(en)"), 0.5 * np.max(rawfile.vector(wake, "v(vdd)")), "rising")
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(1e6 * (time - enabled), rawfile.vector(wake, "v(vneg)"), linewidth=1)
    axis.axhspan(TARGET_V - BAND_V, TARGET_V + BAND_V, color="tab:green", alpha=0.15, label="-1.000 V +/- 60 mV")
    axis.set_xlabel("time from EN rising (us)")
    axis.set_ylabel("VNEG (V)")
    axis.set_title("Wake-up, 1 uA load, tt, pump and comparator extracted")
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(wakeup_png)
    print(f"wrote {wakeup_png}")

    # Plot the regulation ripple
    print(f"reading {regulate_path}")
    regulate = rawfile.read(regulate_path)
    time = rawfile.vector(regulate, "time")
    stop = float(time[-1])
    start = stop - 3e-6
    cut_time, cut_values = measure.window(time, rawfile.vector(regulate, "v(vneg)"), start, stop)
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(1e6 * (cut_time - start), 1e3 * cut_values, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VNEG (mV)")
    axis.set_title("Regulation, 1 uA load, tt, pump and comparator extracted")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ripple_png)
    print(f"wrote {ripple_png}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: python3 -m nbias.plot WAKEUP_RAW REGULATE_RAW WAKEUP_PNG RIPPLE_PNG", file=sys.stderr)
        sys.exit(2)
    plot(*sys.argv[1:])
