"""The model's two clamps: their cells and rails, the names of their cards, and the supplies of their block runs."""

import os
from collections import namedtuple
from pathlib import Path

from mirail import oxide
from mirail.model import spice

Clamp = namedtuple("Clamp", [
    "cell", "driver", "array", "ground", "supply_variable", "prefix", "decoupling",
    "stage_supplies", "transfer_supplies", "body_supplies", "gate_level",
])

VDDA = Clamp(
    cell="esd_clamp", driver="esd_driver", array="esd_array", ground="gnda",
    supply_variable="SIGNOFF_VDD", prefix="esd", decoupling="182.6u",
    stage_supplies=(1.0, 1.5, 2.0, 2.5, 3.0, 3.6, 4.5),
    transfer_supplies=(0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 3.6),
    body_supplies=(1.5, 2.0, 3.0, 4.0, 5.0),
    gate_level=1.0,
)

# The thin-oxide chain is swept up to 3 V, above the 1.8 to 2.2 V that VDDD reaches over GNDD in a
# stress (transistors, four corners).
# Behind the 0.3 A edge of the chain's lag, Mn's gate settles near 1 V (tt), so the lag is timed
# where the gate passes half of that.
VDDD = Clamp(
    cell="esd12_clamp", driver="esd12_driver", array="esd12_array", ground="gndd",
    supply_variable="SIGNOFF_VDDD", prefix="esd12", decoupling="115.5u",
    stage_supplies=(0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0),
    transfer_supplies=(0.5, 0.6, 0.8, 1.0, 1.2, 1.32, 1.5, 2.0, 2.5),
    body_supplies=(1.0, 1.5, 2.0, 2.5, 3.0),
    gate_level=0.5,
)

def card_name(clamp, block):
    """Name of one block's .model card, e.g. esd12_chain_m."""
    return f"{clamp.prefix}_{block}_m"


def cell_file(cell):
    return spice.ROOT / "cells" / f"{cell}.spice"


def corner_supply(clamp):
    """The clamp's supply at the corner, from signoff's environment."""
    value = os.environ.get(clamp.supply_variable)
    if value is None:
        raise spice.SimulationError(f"{clamp.supply_variable} is not set: the model bench runs under signoff")
    try:
        return float(value)
    except ValueError:
        raise spice.SimulationError(f"{clamp.supply_variable} = {value} is not a number") from None


def _transistors(subcircuits, cell, nets, found):
    for instance in subcircuits[cell].instances:
        nodes = [nets.get(node, f"{cell}.{node}") for node in instance.nodes]
        if instance.model in oxide.OXIDES:
            if len(nodes) != 4:
                raise oxide.NetlistError(f"{instance.name} in {cell} has {len(nodes)} nodes, a MOS has four")
            found.append((instance.model, *nodes))
        elif instance.model in subcircuits:
            child = subcircuits[instance.model]
            if len(nodes) != len(child.ports):
                raise oxide.NetlistError(f"{instance.name} in {cell} has {len(nodes)} nodes, "
                                         f"{child.name} has {len(child.ports)} ports")
            _transistors(subcircuits, child.name, dict(zip(child.ports, nodes)), found)
    return found


def body_merged(clamp, netlist):
    """True when the clamp transistors of the netlist's clamp have their body on the ground port.

    Magic joins the array's body to the ground through the substrate, so an extracted core has no
    body node and no spreading resistance. The schematic's array keeps its body behind the p-tap.
    """
    path = Path(netlist)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise oxide.NetlistError(f"{path}: cannot read the netlist ({error})") from None
    subcircuits = oxide.parse(text, path)
    if clamp.cell not in subcircuits:
        raise oxide.NetlistError(f"{path}: no subcircuit {clamp.cell}")
    ports = subcircuits[clamp.cell].ports
    if len(ports) != 2:
        raise oxide.NetlistError(f"{clamp.cell} has ports {' '.join(ports)}, not a rail and a ground")
    rail, ground = ports
    found = _transistors(subcircuits, clamp.cell, {rail: "rail", ground: "ground"}, [])

    # Mn: the hv NMOS from the rail to the ground
    bodies = {bulk for model, drain, _, source, bulk in found
              if model == "sg13_hv_nmos" and {drain, source} == {"rail", "ground"}}
    if not bodies:
        raise oxide.NetlistError(f"{path}: {clamp.cell} has no hv NMOS from {rail} to {ground}")
    return bodies == {"ground"}
