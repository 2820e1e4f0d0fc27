"""Datasheet plots from bench waveforms."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mirail.measure import WaveformError, read_waveform  # noqa: E402


def hbm(source, target, netlist):
    wave = read_waveform(source, ["v(vdda_pad)", "i(vclamp)", "i(vhbm)"], stop=2e-6)
    time = wave["time"] * 1e9
    figure, (early, whole) = plt.subplots(1, 2, figsize=(9, 3.4), constrained_layout=True)
    for axis, stop in ((early, 50), (whole, 2000)):
        inside = time <= stop
        axis.plot(time[inside], wave["v(vdda_pad)"][inside], color="tab:red", label="V(VDDA pad)")
        axis.set_xlabel("time (ns)")
        axis.set_xlim(0, stop)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        current = axis.twinx()
        current.plot(time[inside], -wave["i(vhbm)"][inside], color="tab:gray", linestyle="--", label="stress current")
        current.plot(time[inside], wave["i(vclamp)"][inside], color="tab:blue", label="clamp current")
        current.set_ylabel("A")
    early.set_title(f"+2 kV HBM, VDDA to GNDA, tt ({netlist})", fontsize=9)
    whole.set_title("whole 2 us record", fontsize=9)
    lines = early.get_lines() + current.get_lines()
    whole.legend(lines, [line.get_label() for line in lines], loc="upper right", fontsize=8)
    figure.savefig(target, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.plot")
    parser.add_argument("kind", choices=["hbm"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--netlist", required=True, choices=["schematic", "extracted core"], help="what the run simulated, for the title")
    options = parser.parse_args(argv)
    try:
        hbm(options.source, options.target, options.netlist)
    except WaveformError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
