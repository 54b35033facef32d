"""Wake-up, ripple and timing plots"""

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


TIMING_TRACES = [
    ("v(en)", "EN"),
    ("v(xdut.clamp_on)", "clamp_on"),
    ("v(xdut.bias_en)", "bias_en"),
    ("v(xdut.pump_en)", "pump_en"),
    ("v(ready)", "READY"),
]


def timing(wakeup_path, release_path, timing_png):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 4.8), dpi=100, sharex="col",
                                   gridspec_kw={"height_ratios": [3, 2]})
    spans = [(wakeup_path, "rising", -0.3e-6, 5.5e-6, "Wake-up"),
             (release_path, "falling", -0.3e-6, 3.7e-6, "Release")]
    for column, (path, edge, before, after, title) in enumerate(spans):
        # Cut the run around the EN edge
        print(f"reading {path}")
        data = rawfile.read(path)
        time = rawfile.vector(data, "time")
        supply = np.max(rawfile.vector(data, "v(vdd)"))
        start = measure.first_crossing(time, rawfile.vector(data, "v(en)"), 0.5 * supply, edge)
        keep = (time >= start + before) & (time <= start + after)
        offset_us = 1e6 * (time[keep] - start)

        # Stack the logic traces
        logic = axes[0][column]
        for level, (name, label) in enumerate(reversed(TIMING_TRACES)):
            high = rawfile.vector(data, name)[keep] / supply
            logic.plot(offset_us, 1.4 * level + 0.9 * np.clip(high, 0, 1), linewidth=1)
            logic.text(1e6 * before, 1.4 * level + 0.3, label + " ", ha="right", va="center", fontsize=8)
        logic.set_yticks([])
        logic.set_title(f"{title}, tt, pump and comparator extracted", fontsize=9)
        logic.grid(True, axis="x", alpha=0.3)

        # Show the output below
        output = axes[1][column]
        output.plot(offset_us, rawfile.vector(data, "v(vneg)")[keep], linewidth=1)
        output.set_xlabel("time from EN edge (us)")
        output.set_ylabel("VNEG (V)")
        output.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(timing_png)
    print(f"wrote {timing_png}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "timing":
        timing(*sys.argv[2:])
    elif len(sys.argv) == 5:
        plot(*sys.argv[1:])
    else:
        print("usage: python3 -m nbias.plot WAKEUP_RAW REGULATE_RAW WAKEUP_PNG RIPPLE_PNG\n"
              "       python3 -m nbias.plot timing WAKEUP_RAW RELEASE_RAW TIMING_PNG", file=sys.stderr)
        sys.exit(2)
