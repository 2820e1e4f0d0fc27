"""Running ngspice and OpenVAF for the model: block runs, the model's own runs, and their tables.

Every run gets its own folder with a start-up file of its own (one thread, the kit's compact
models, and any compiled model of ours). A run that ngspice ends with an error, or whose log
reports one, raises SimulationError: a failed run is never read as a result.
"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mirail.measure import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[2]
MODEL_DIR = ROOT / "model"

# the kit's compact models, as its own start-up file loads them
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Independent runs of one bench (the stress matrix's cases) go side by side, this many at a time,
# each an ngspice of one thread. A fixed count, so that a corner's runs load the machine alike.
SIDE_BY_SIDE = 3

# log lines that void a run even when ngspice exits 0
FAILED = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation interrupted|singular matrix"
    r"|no such vector|could not find|unknown (model|subckt|device)|doAnalyses",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    """A simulation or compilation that failed, or whose output cannot be read."""


def kit_root():
    """The IHP SG13G2 kit under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"{kit}: the kit is not there")
    return kit


def write_spiceinit(folder, osdi=(), kit=True):
    """Start-up file in folder: one thread, the kit's models (kit=True) and our compiled models."""
    lines = ["* start-up file of one model run, written by mirail.model.spice", "set num_threads=1"]
    if kit:
        models = kit_root() / "libs.tech" / "ngspice"
        lines.append(f"setcs sourcepath = ( $sourcepath {models / 'models'} )")
        for name in KIT_OSDI:
            lines.append(f"osdi '{models / 'osdi' / name}'")
    for path in osdi:
        lines.append(f"osdi '{Path(path).resolve()}'")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_va(source, folder):
    """Compile one Verilog-A file with OpenVAF into folder; returns the .osdi path."""
    source = Path(source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise SimulationError("openvaf is not on PATH")
    target = (folder / (source.stem + ".osdi")).resolve()
    result = subprocess.run(["openvaf", str(source.resolve()), "-o", str(target)],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf {source.name}: {result.stdout}{result.stderr}".strip())
    return target


def compile_model(folder, names=None):
    """Compile model/*.va (or the named modules) into folder; returns their .osdi paths."""
    sources = sorted(MODEL_DIR.glob("*.va")) if names is None else [MODEL_DIR / f"{n}.va" for n in names]
    if not sources:
        raise SimulationError(f"{MODEL_DIR}: no Verilog-A module")
    return [compile_va(source, folder) for source in sources]


def run(deck_text, folder, name, osdi=(), kit=True):
    """Write deck_text as folder/name.sp and run it in batch mode in folder; returns the log text.

    The deck must write what it measures with wrdata or print into folder. There is no time
    limit: a run ends when ngspice does.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    write_spiceinit(folder, osdi, kit)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], stdout=out, stderr=subprocess.STDOUT,
                                cwd=folder)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    failed = FAILED.search(text)
    if failed:
        raise SimulationError(f"{deck}: '{failed.group(0).strip()}' in {log}")
    return text


def side_by_side(function, items, workers=SIDE_BY_SIDE):
    """function(item) for every item, up to workers at once; the results in the order of items.

    At the first failure in the order of items, the runs not yet started are dropped, those
    running are let end, and that failure is raised.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, item) for item in items]
        for future in futures:
            if future.exception() is not None:
                pool.shutdown(cancel_futures=True)
                break
    return [future.result() for future in futures]


def table(path, scale):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as float arrays keyed by vector name."""
    try:
        header, data = read_table(path, scale)
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    return {name.lower(): np.asarray(data[:, i], dtype=float) for i, name in enumerate(header)}


def deck(title, lines, body, control, digits=12):
    """A batch deck: title, include lines, circuit, and a control block whose wrdata names its vectors."""
    return f"""{title}
{lines}
{body}
.control
set wr_singlescale
set wr_vecnames
option numdgt={digits}
{control}
.endc
.end
"""


def netlist():
    """Path of signoff's netlist of the cells, $SIGNOFF_NETLIST."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST is not set: the model bench runs under signoff")
    if not Path(path).is_file():
        raise SimulationError(f"SIGNOFF_NETLIST: {path} is missing")
    return Path(path).resolve()


def header_lines(cells=True):
    """The corner's models, temperature and options, and the cells (cells=True), from signoff's files."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")[:2 if cells else 1]:
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(f"{variable} is not set: the model bench runs under signoff")
        if not Path(path).is_file():
            raise SimulationError(f"{variable}: {path} is missing")
        lines.append(f".include {Path(path).resolve()}")
    return "\n".join(lines)


def printed(log, name):
    """The value that a deck's print command wrote for name ("name = value") into its log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(log)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} printed values of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]} is not a number") from None
