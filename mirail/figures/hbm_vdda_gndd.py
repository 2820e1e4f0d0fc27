"""Figures of the hbm_vdda_gndd bench: level-shifter thick-oxide voltage under a VDDA-to-GNDD stress."""

from pathlib import Path

from mirail import oxide
from mirail.matrix import Chip
from mirail.measure import peak, read_waveform, value_at, window_max, worst

STOP_S = 2e-6

# Each copy of the chip has its extra load on one output and writes its own file.
RUNS = {"out": "xout", "outb": "xoutb"}

# the level shifter's devices, from the bench's chip and cells/level_shifter.spice
SHIFTER = Chip(currents={}, rails=(), probed=("level_shifter",)).devices

# gate, drain, source and bulk of its thick-oxide devices, as the model's level-shifter fit reads them
HV_DEVICES = {device.name.rsplit(".", 1)[-1]: (device.gate, device.drain, device.source, device.bulk)
              for device in SHIFTER if device.oxide == "thick"}
NODES = ["vdda_pad", "vdda", "gnda", "gndd", "vddd", "in", "xls.inb", "out", "outb"]


def read_run(folder, run):
    prefix = RUNS[run]
    columns = {node: f"v({prefix}.{node})" for node in NODES}
    columns["iclamp"] = f"i(v.{prefix}.vclamp)"
    wave = read_waveform(Path(folder) / f"hbm_vdda_gndd_{run}.dat", list(columns.values()), stop=STOP_S)
    return wave["time"], {name: wave[column] for name, column in columns.items()}


def measure(folder):
    runs = {run: read_run(folder, run) for run in RUNS}

    thick = {run: oxide.worst(time, nodes, SHIFTER, "thick").volts for run, (time, nodes) in runs.items()}
    _, thick_max = worst(thick)

    bound = {run: window_max(time, nodes["vdda"] - nodes["gndd"], time[0], time[-1])
             for run, (time, nodes) in runs.items()}
    clamp = {run: peak(time, nodes["iclamp"])[1] for run, (time, nodes) in runs.items()}

    # latch state at the end of the run with the extra load on out
    time, nodes = runs["out"]
    return {
        "ls_vox_max_v": thick_max,
        "ls_vox_out_v": thick["out"],
        "ls_vox_outb_v": thick["outb"],
        "vdda_minus_gndd_max_v": worst(bound)[1],
        "out_latch_v": value_at(time, nodes["out"], time[-1]),
        "outb_latch_v": value_at(time, nodes["outb"], time[-1]),
        "iclamp_peak_a": worst(clamp)[1],
    }
