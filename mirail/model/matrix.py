"""The twelve cases of the stress matrix on the model's chip, and the oxide each case is judged on.

The model's chip is the bench's whole chip with both clamps. Its gate oxide is measured across
every pair of a probed device's gate and another terminal where the model has both nodes. The
VDDD clamp's driver has no inner nodes in the model, so most of its pairs are measured on the
transistors alone.
"""

import tomllib
from functools import cached_property

from mirail import matrix, oxide
from mirail.matrix import CASES, RECORD_S, describe  # noqa: F401
from mirail.model import spice

MODEL_NETLIST = spice.MODEL_DIR / "mirail.spice"
CONFIGURATION = spice.ROOT / "signoff" / "mirail.toml"

# the rows whose limits each kind of oxide is judged against
OXIDE_ROWS = {"thick": "matrix_thick_oxide", "thin": "matrix_thin_oxide"}


def model_nodes(path=MODEL_NETLIST):
    """Every node of each subcircuit of the model's netlist, ports and inner nodes, by subcircuit."""
    try:
        text = path.read_text()
    except OSError as error:
        raise oxide.NetlistError(f"{path}: cannot read the model ({error})") from None
    nodes = {}
    current = None
    for number, line in enumerate(text.lower().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise oxide.NetlistError(f"{path}: line {number} continues a line, which the model does not do")
        if fields[0] == ".subckt":
            current = fields[1]
            nodes[current] = {field for field in fields[2:] if "=" not in field}
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] in "nx":
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise oxide.NetlistError(f"{path}: line {number} has no nodes")
            nodes[current].update(positional[:-1])
        elif current is not None:
            raise oxide.NetlistError(f"{path}: line {number} is not an instance of a module or a cell")
    return nodes


class ModelChip(matrix.Chip):
    """The whole chip, its oxide measured where the model has the gate and the other terminal."""

    def __init__(self, netlist=MODEL_NETLIST, **kwargs):
        super().__init__(**kwargs)
        self.netlist = netlist

    @cached_property
    def _split(self):
        parent = oxide.parse(self.text, "deck").get("stressed_chip")
        if parent is None:
            raise oxide.NetlistError("no subcircuit stressed_chip in the deck")
        modelled = model_nodes(self.netlist)
        kept, partly, left = [], [], []
        for instance in parent.instances:
            if instance.model not in self.probed:
                continue
            if instance.model not in modelled:
                raise oxide.NetlistError(f"the model has no subcircuit {instance.model}")
            ports = oxide.read(instance.model)[instance.model].ports
            if len(ports) != len(instance.nodes):
                raise oxide.NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, "
                                         f"{instance.model} has {len(ports)} ports")
            prefix = instance.name + "."

            def known(node):
                return not node.startswith(prefix) or node[len(prefix):] in modelled[instance.model]

            for device in oxide.devices(instance.model, instance.name, dict(zip(ports, instance.nodes))):
                if not known(device.gate):
                    left.append(device)
                    continue
                # A terminal the model lacks is read as the gate itself, so its pair reads 0 V.
                terminals = {name: getattr(device, name) for name in ("drain", "source", "bulk")}
                missing = [name for name, node in terminals.items() if not known(node)]
                if missing:
                    device = device._replace(**{name: device.gate for name in missing})
                    partly.append(device)
                kept.append(device)
        return kept, partly, left

    @property
    def devices(self):
        return self._split[0]

    @property
    def partly_measured(self):
        """Devices measured from the gate to some of their terminals only."""
        return self._split[1]

    @property
    def left_out(self):
        """Devices whose gate the model does not have."""
        return self._split[2]


TRANSISTORS = matrix.WHOLE_CHIP
MODEL = ModelChip(currents=TRANSISTORS.currents, rails=TRANSISTORS.rails, probed=TRANSISTORS.probed)


def oxide_limits(path=CONFIGURATION):
    """The limit of each kind of oxide, from its matrix row in the configuration."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise spice.SimulationError(f"{path}: cannot read the configuration ({error})") from None
    limits = {}
    for kind, name in OXIDE_ROWS.items():
        found = [row for row in rows if row.get("name") == name]
        if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)) or found[0]["max"] <= 0:
            raise spice.SimulationError(f"{path}: no single row {name} with a positive max")
        limits[kind] = float(found[0]["max"])
    return limits


def limiting_oxide(figures, limits):
    """The kind of oxide that comes nearest its limit in one case's figures, thick or thin."""
    shares = {}
    for kind, limit in limits.items():
        volts = figures.get(f"{kind}_oxide_v")
        if volts is None or not volts >= 0:
            raise ValueError(f"no {kind}-oxide voltage among the case's figures")
        shares[kind] = volts / limit
    return max(shares, key=shares.get)


def worse_of(runs):
    """One case's figures over several runs of it, as the worse copy is taken within one run.

    runs maps a label to the (figures, oxides) of one run. Each figure is the one of largest
    magnitude, and each oxide the worst sample, with the label of the run it came from.
    """
    if not runs:
        raise ValueError("no run of the case")
    keys = [set(figures) for figures, _ in runs.values()]
    if any(names != keys[0] for names in keys):
        raise ValueError("the runs of the case have different figures")
    first = next(iter(runs.values()))[0]
    figures = {key: max((run[0][key] for run in runs.values()), key=abs) for key in first}
    oxides = {}
    for kind in ("thick", "thin"):
        label = max(runs, key=lambda name: runs[name][1][kind][0].volts)
        oxides[kind] = (*runs[label][1][kind], label)
    return figures, oxides


def deck(case, chip_lines, chip=TRANSISTORS, record=RECORD_S, initial_zero=False):
    """Deck text of one case; initial_zero starts the transient from every node at 0 V."""
    text = matrix.deck(case, chip_lines, chip, record)
    if not initial_zero:
        return text
    run = f"tran 0.1n {record:g} 0 1n"
    if text.count(f"\n{run}\n") != 1:
        raise spice.SimulationError(f"{case}: the deck's transient is not '{run}'")
    return text.replace(f"\n{run}\n", f"\n{run} uic\n")


def run_case(case, folder, chip_lines, chip=TRANSISTORS, osdi=(), record=RECORD_S, initial_zero=False):
    """Figures of one case, and the worst sample of each oxide."""
    if case not in CASES:
        raise ValueError(f"no stress case {case!r}; the cases are {', '.join(CASES)}")
    spice.run(deck(case, chip_lines, chip, record, initial_zero), folder, case, osdi=osdi)
    return matrix.measure(folder, case, chip, record)


def where(case, kind, found):
    return matrix.where(case, kind, found)


