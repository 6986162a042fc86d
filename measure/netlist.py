import re

from .waveform import MeasureError

GROUND = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        if control:
            if lowered.startswith(".endc"):
                control = False
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def _instance_nodes(tokens):
    """Nodes and subcircuit name of an X line, whose parameters follow as key=value."""
    words = []
    for token in tokens[1:]:
        if "=" in token:
            break
        words.append(token)
    if len(words) < 2:
        raise MeasureError(f"instance {tokens[0]} names no nodes and subcircuit")
    return words[:-1], words[-1]


def parse_netlist(text):
    """Subcircuits (name: ports and instance lines) and top-level instance lines of a deck."""
    text = re.sub(r"=\s+", "=", re.sub(r"\s+=", "=", text))
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {tokens[1]} opens inside .subckt {current[0]}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif tokens[0].startswith("x"):
            (current[2] if current is not None else top).append(tokens)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(text, models, under=""):
    """Every instance of the given kit models in the deck, flattened, as (path, model, nodes)
    with node names as ngspice saves them. Only instances below the path under are kept."""
    subcircuits, top = parse_netlist(text)
    models = {model.lower() for model in models}
    found = []

    def walk(lines, prefix, mapping):
        for tokens in lines:
            nodes, name = _instance_nodes(tokens)
            path = prefix + tokens[0]
            mapped = [mapping.get(node, node if node in GROUND else
                                  (f"{prefix}{node}" if prefix else node)) for node in nodes]
            if name in models:
                found.append((path, name, mapped))
            elif name in subcircuits:
                ports, body = subcircuits[name]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{path}: {len(mapped)} nodes for the {len(ports)} ports "
                                       f"of {name}")
                walk(body, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    under = under.lower()
    return [device for device in found if device[0].startswith(under)]
