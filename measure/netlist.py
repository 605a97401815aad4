import re


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and inline '$' or ';' comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _words(line):
    # parameters as one word each, spaces around '=' allowed
    return re.sub(r"\s*=\s*", "=", line).split()


def subckt_body(text, name):
    """(ports, lines) of .subckt name in a netlist text."""
    ports = body = None
    inside = False
    for line in logical_lines(text):
        words = _words(line)
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            ports, body, inside = [word for word in words[2:] if "=" not in word], [], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return ports, body


def subckt_ports(text, name):
    return subckt_body(text, name)[0]


def instance(name, subckt, ports, nets, parameters="", optional=()):
    """An X line that connects each port by name.

    nets maps port names to nets, and a port left out keeps its own name. A
    name of nets that is no port raises ValueError, unless it is in optional.
    """
    unknown = set(nets) - set(ports) - set(optional)
    if unknown:
        raise ValueError(f"{subckt} has no port {', '.join(sorted(unknown))}")
    return " ".join([name] + [nets.get(port, port) for port in ports] + [subckt] + ([parameters] if parameters else []))


def metered_subckt(text, name, nets):
    """The text of .subckt name with one ammeter between each of nets and each instance on it.

    Returns (text, meters), where meters maps (net, instance) to the name of
    its ammeter inside the subcircuit. The current of an ammeter flows from
    the net into its instance.
    """
    ports, lines = subckt_body(text, name)
    body = []
    meters = {}
    for line in lines:
        words = _words(line)
        if words[0][0].lower() != "x":
            touched = [net for net in nets if net in words[1:]]
            if touched:
                raise ValueError(f"{words[0]} sits on {touched[0]} but is no instance, so it can't be metered")
            body.append(line)
            continue
        # nodes run up to the subcircuit name, parameters follow it
        count = len([word for word in words[1:] if "=" not in word]) - 1
        nodes = words[1:1 + count]
        added = []
        for net in nets:
            if net in nodes:
                branch = f"{net}_{words[0]}"
                nodes = [branch if node == net else node for node in nodes]
                meters[(net, words[0])] = f"vmeter_{net}_{words[0]}"
                added.append(f"vmeter_{net}_{words[0]} {net} {branch} 0")
        body.append(" ".join([words[0]] + nodes + words[1 + count:]))
        body.extend(added)
    for net in nets:
        if not any(key[0] == net for key in meters):
            raise ValueError(f"no instance of {name} sits on {net}")
    return "\n".join([f".subckt {name} " + " ".join(ports)] + body + [f".ends {name}"]), meters


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _mos_signature(words):
    # source and drain are interchangeable in a layout
    drain, gate, source, bulk, model = words[1:6]
    return model.lower(), frozenset((drain, source)), gate, bulk


def device_map(schematic, extracted, name):
    """{extracted device: schematic device} of the transistors of .subckt name, matched by their nets.

    The extracted devices' names are in lower case, as ngspice gives them.

    The extracted subcircuit must keep the schematic's net names, as the LVS match gives them.
    Parallel units of one schematic device all map to it; a device whose nets match no
    schematic device (a shorted dummy) maps to None. Two schematic devices on the same nets
    are one device to the layout, so they raise ValueError, as does a schematic device that no
    extracted one matches.
    """
    signatures = {}
    for line in subckt_body(schematic, name)[1]:
        words = _words(line)
        if len(words) > 5 and words[0][0].lower() == "x" and words[5].lower() in MOS_MODELS:
            signature = _mos_signature(words)
            if signature in signatures:
                raise ValueError(f"{signatures[signature]} and {words[0]} sit on the same nets")
            signatures[signature] = words[0]
    if not signatures:
        raise ValueError(f"the schematic of {name} holds no transistor")
    mapping = {}
    for line in subckt_body(extracted, name)[1]:
        words = _words(line)
        if len(words) > 5 and words[0][0].lower() == "x" and words[5].lower() in MOS_MODELS:
            mapping[words[0].lower()] = signatures.get(_mos_signature(words))
    missing = sorted(set(signatures.values()) - set(mapping.values()))
    if missing:
        raise ValueError(f"no extracted device of {name} matches {', '.join(missing)}")
    return mapping


def units(mapping, device):
    """The extracted devices that make up one schematic device."""
    found = sorted(key for key, value in mapping.items() if value == device)
    if not found:
        raise ValueError(f"no extracted device is {device}")
    return found
