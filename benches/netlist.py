"""SPICE hierarchy walking for the Ormsel benches"""

import re

HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}


class NetlistError(ValueError):
    pass


def _cards(text):
    """Logical lines with continuations joined, comments dropped and spaces round '=' removed."""
    cards = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", card).lower() for card in cards]


def _instance(card):
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance without a subcircuit: {card}")
    return words[0], words[1:-1], words[-1]


def subcircuits(text):
    """Subcircuit name to (ports, instances), instances being (name, nodes, subcircuit) of the X lines."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append(_instance(card))
    if current is not None:
        raise NetlistError("a .subckt has no .ends")
    return found


def leaves(text, top):
    """Every instance below the top-level X lines in top whose subcircuit text does not define, as
    (path, nodes, subcircuit) in ngspice's names."""
    library = subcircuits(text)
    found = []

    def walk(path, nodes, name, depth):
        if depth > 30:
            raise NetlistError(f"hierarchy deeper than 30 levels at {path}")
        if name not in library:
            found.append((path, nodes, name))
            return
        ports, instances = library[name]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path} gives {len(nodes)} nodes to {name}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for child, child_nodes, child_name in instances:
            local = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in child_nodes]
            walk(f"{path}.{child}", local, child_name, depth + 1)

    for card in _cards(top):
        if card.split()[0].startswith("x"):
            instance, nodes, name = _instance(card)
            walk(instance, nodes, name, 0)
    return found


def hbts(text, top):
    """Every HBT below the top-level X lines in top, as (path, collector node, emitter node) in ngspice's names."""
    found = []
    for path, nodes, name in leaves(text, top):
        if name in HBT_MODELS:
            if len(nodes) < 3:
                raise NetlistError(f"{path} has {len(nodes)} nodes, an HBT needs collector, base and emitter")
            found.append((path, nodes[0], nodes[2]))
    return found


def resistor_nodes(text, top):
    """Nodes that only kit resistors and voltage sources join."""
    touches = {}
    for _, nodes, name in leaves(text, top):
        for node in nodes:
            touches.setdefault(node, set()).add(name in RESISTOR_MODELS)
    for card in _cards(top):
        words = card.split()
        if words[0][0] not in "xv.":
            for node in words[1:3]:
                touches.setdefault(node, set()).add(False)
    return {node for node, kinds in touches.items() if kinds == {True} and node != "0"}
