"""Folds the fingers that Magic extracts one by one back into the schematic's MOS instances.

Magic writes every finger of a multi-finger transistor as its own device, and a 2 us stress on
hundreds of separate PSP instances runs for minutes. We regroup the fingers by model, length,
gate, bulk and the pair of source/drain nets, check that their total width equals that of the
schematic instances with the same connections, and write those instances (same w, ng and
grouping) with Magic's junction areas shared out by width. Every other device and every
capacitance of Magic's netlist is kept as it is, and a net that Magic merged through the
substrate keeps its name for probes.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
WIRES = {"ptap1", "ntap1"}  # LVS reads these as wires
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FoldError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise FoldError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def lines_of(text):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def split_instance(line):
    """(name, nodes, cell, parameters) of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], positional[:-1], positional[-1], parameters


def read_subcircuits(path, seen=None):
    """{name: (ports, [instance lines])} from a file and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise FoldError(f"no such netlist: {path}")
    found = {}
    current = None
    for line in lines_of(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            found.update(read_subcircuits(path.parent / words[1].strip("'\"")))
        elif keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            found[current][1].append(line)
    return found


def flatten(subcircuits, top):
    """The top cell's leaf instances as (flat name, nodes, cell, parameters), nets named x1_n as signoff names them."""
    if top not in subcircuits:
        raise FoldError(f"no subcircuit {top}")
    leaves = []

    def walk(cell, prefix, binding):
        for line in subcircuits[cell][1]:
            name, nodes, child, parameters = split_instance(line)
            nodes = [binding.get(node, f"{prefix}{node}") for node in nodes]
            if child in subcircuits:
                ports = subcircuits[child][0]
                if len(ports) != len(nodes):
                    raise FoldError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {child}")
                walk(child, f"{prefix}{name.lower()}_", dict(zip(ports, nodes)))
            else:
                leaves.append((f"{prefix}{name.lower()}", nodes, child, parameters))

    walk(top, "", {port: port for port in subcircuits[top][0]})
    return leaves


def hierarchical_names(subcircuits, top):
    """{x1_n: x1.n} for every net inside a block of the top cell."""
    names = {}

    def walk(cell, prefix, path):
        ports = set(subcircuits[cell][0])
        for line in subcircuits[cell][1]:
            name, nodes, child, _ = split_instance(line)
            if path:
                names.update({f"{prefix}{node}": f"{path}{node}" for node in nodes if node not in ports})
            if child in subcircuits:
                walk(child, f"{prefix}{name.lower()}_", f"{path}{name.lower()}.")

    walk(top, "", "")
    return names


def merge_wires(leaves):
    """Maps every net to one name after joining the nets that ptap1 and ntap1 tie."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, nodes, cell, _ in leaves:
        if cell in WIRES:
            first, second = find(nodes[0]), find(nodes[1])
            if first != second:
                parent[max(first, second)] = min(first, second)
    return find


def copies(parameters):
    """The kit's multiplier m of a MOS instance, 1 when it is not given."""
    count = number(parameters.get("m", "1"))
    if count < 1 or count != int(count):
        raise FoldError(f"m={parameters['m']} is not a whole number of copies")
    return int(count)


def key_of(model, nodes, parameters, net):
    drain, gate, source, bulk = (net(node) for node in nodes)
    return model, round(number(parameters["l"]) * 1e9), gate, bulk, tuple(sorted((drain, source)))


def fold(schematic, extracted, top):
    """Text of the folded netlist."""
    subcircuits = read_subcircuits(schematic)
    leaves = flatten(subcircuits, top)
    net = merge_wires(leaves)
    wanted = defaultdict(list)
    for name, nodes, cell, parameters in leaves:
        if MOS.match(cell):
            wanted[key_of(cell, nodes, parameters, net)].append((name, [net(node) for node in nodes], cell, parameters))
    if not wanted:
        raise FoldError(f"{schematic}: no MOS instance under {top}")

    text = Path(extracted).read_text() if Path(extracted).is_file() else None
    if text is None:
        raise FoldError(f"no such netlist: {extracted}")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", text, re.M | re.I):
        raise FoldError(f"{extracted}: no subcircuit {top}")
    fingers = defaultdict(list)
    kept = []
    for line in lines_of(text):
        if line.lower().startswith("x"):
            name, nodes, cell, parameters = split_instance(line)
            if MOS.match(cell):
                if len(nodes) != 4:
                    raise FoldError(f"{name}: a MOS needs four nodes")
                fingers[key_of(cell, nodes, parameters, lambda node: net(node))].append((nodes, parameters))
                continue
        kept.append(line)

    # name each schematic net as the extracted netlist does; ptap1 joins body to gnda, say
    present = {node for line in lines_of(text) if line.lower().startswith(("x", "c", "r"))
               for node in split_instance(line)[1]} | set(re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)[1].split())
    members = defaultdict(set)
    for _, nodes, _, _ in leaves:
        for node in nodes:
            members[net(node)].add(node)
    ports = read_subcircuits(schematic)[top][0]

    def extracted_name(node):
        names = members[net(node)] & present
        if len(names) > 1:
            names = names & set(ports) or names
        if len(names) != 1:
            raise FoldError(f"net {node} is {'absent from' if not names else 'ambiguous in'} the extracted netlist")
        return names.pop()

    for key in fingers:
        if key not in wanted:
            raise FoldError(f"extracted {key[0]} with gate {key[2]}, bulk {key[3]} and {key[4]} has no schematic instance")
    folded, counts = [], []
    for key, instances in wanted.items():
        if key not in fingers:
            raise FoldError(f"{instances[0][0]} has no extracted finger with gate {key[2]}, bulk {key[3]} and {key[4]}")
        drawn = sum(number(parameters["w"]) for _, parameters in fingers[key])
        asked = sum(number(parameters["w"]) * copies(parameters) for _, _, _, parameters in instances)
        if abs(drawn - asked) > 0.01 * asked:
            raise FoldError(f"{key[0]} with gate {key[2]} and {key[4]}: {drawn * 1e6:.2f} um drawn, {asked * 1e6:.2f} um in the schematic")

        # Copies made with m are counted exactly, since 1% of 909 fingers hides nine missing ones.
        if any(copies(parameters) > 1 for *_, parameters in instances):
            made = {name: (copies(parameters), int(number(parameters.get("ng", "1")))) for name, _, _, parameters in instances}
            expected = sum(count * fingers_each for count, fingers_each in made.values())
            if len(fingers[key]) != expected:
                raise FoldError(f"{instances[0][0]}: {len(fingers[key])} fingers drawn, {expected} in the schematic")
            counts.extend(f"{name}: {count * fingers_each} fingers as m={count}" for name, (count, fingers_each) in made.items())

        # junction area and perimeter on each net, shared out by width
        area, perimeter = defaultdict(float), defaultdict(float)
        for nodes, parameters in fingers[key]:
            for side, node in (("d", nodes[0]), ("s", nodes[2])):
                area[net(node)] += number(parameters.get(f"a{side}", "0"))
                perimeter[net(node)] += number(parameters.get(f"p{side}", "0"))
        # an instance written with the kit's m takes m shares, and its own ad and as are one copy's
        users = defaultdict(float)
        for _, nodes, _, parameters in instances:
            for node in (nodes[0], nodes[2]):
                users[node] += number(parameters["w"]) * copies(parameters)
        for name, nodes, cell, parameters in instances:
            share = lambda node: number(parameters["w"]) / users[node]
            drain, source = nodes[0], nodes[2]
            nodes = [extracted_name(node) for node in nodes]
            sizes = " ".join(f"{key}={parameters[key]}" for key in ("w", "l", "ng", "m") if key in parameters)
            folded.append(f"{name} {' '.join(nodes)} {cell} {sizes} "
                          f"ad={area[drain] * share(drain):.4g} pd={perimeter[drain] * share(drain):.4g} "
                          f"as={area[source] * share(source):.4g} ps={perimeter[source] * share(source):.4g}")

    # Magic merges a net that reaches the rest only through the substrate (the array's body) into
    # the ground. We write the schematic's tie back for such a net with nothing else on it, so it
    # carries no current and a probe of the net reads the node it was merged into.
    ties = []
    for name, nodes, cell, parameters in leaves:
        if cell not in WIRES:
            continue
        for node, other in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
            if node in present:
                continue
            sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
            ties.append(f"{name} {node} {extracted_name(other)} {cell} {sizes}".rstrip())
            present.add(node)

    body = []
    for line in kept:
        body.append(line)
        if line.lower().startswith(".subckt") and line.split()[1] == top:
            body.append(f"* {sum(len(group) for group in fingers.values())} MOS fingers folded into {len(folded)} instances")
            body.extend(f"* {line}" for line in counts)
            body.extend(folded)
            if ties:
                body.append("* merged through the substrate, kept as names")
                body.extend(ties)
    # Nets inside a block take the schematic's names (xdrv.n1 for xdrv_n1), which ngspice prints the
    # same way, so a probe below another instance (xout.xclamp.xdrv.n1) reads both netlists alike.
    names = hierarchical_names(subcircuits, top)
    body = [" ".join(names.get(word, word) for word in line.split()) if not line.startswith(".") or
            line.lower().startswith(".subckt") else line for line in body]
    return f"* {top}, extracted by Magic, MOS fingers folded by python3 -m mirail.fold\n" + "\n".join(body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.fold")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--top", help="the cell to fold (default: the schematic file's name)")
    options = parser.parse_args(argv)
    try:
        text = fold(options.schematic, options.extracted, options.top or Path(options.schematic).stem)
    except (FoldError, KeyError) as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
