"""Reading SPICE subcircuit netlists: instances with their sizes, and the MOS devices below a
cell flattened with the net names that ngspice gives them."""

from pathlib import Path
from typing import NamedTuple

TERMINALS = "dgsb"


class Device(NamedTuple):
    name: str  # path below the top, as ngspice names it: xdut.xm1
    model: str
    nets: tuple  # d, g, s, b

    def net(self, terminal):
        return self.nets[TERMINALS.index(terminal)]


def logical_lines(text):
    """The lines of a netlist with every + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance(words, where, error):
    """The nets and the model of an X line, whose parameters start at the first word with =."""
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first_parameter < 3:
        raise error(f"{where}: cannot read instance line {' '.join(words)!r}")
    return tuple(word.lower() for word in words[1:first_parameter - 1]), words[first_parameter - 1].lower()


def parse_subckts(text, where, error):
    """Every .subckt of a netlist as name -> (ports, [(instance, nets, model, line)]), each line
    joined; any other line inside a subcircuit raises error."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nets, model = instance(words, where, error)
            subckts[current][1].append((head, nets, model, line))
        elif current is not None:
            raise error(f"{where}: unexpected line in {current}: {line!r}")
    return subckts


def parameters(line, error=ValueError):
    """The name=value words of an instance line as numbers where they are plain numbers, such as
    W=0.5 L=3.5 nf=1; quoted expressions are kept as text."""
    values = {}
    for word in line.split():
        if "=" not in word:
            continue
        key, _, value = word.partition("=")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            values[key.lower()] = value
    return values


def read_netlists(paths, error, hint=""):
    """Every .subckt in the files as name -> (ports, [(instance, nets, model)])."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise error(f"netlist missing: {path}{hint}")
        for name, (ports, lines) in parse_subckts(path.read_text(), path, error).items():
            subckts[name] = (ports, [(name, list(nets), model) for name, nets, model, _ in lines])
    return subckts


def expand(subckts, cell, prefix, mapping, error):
    """The kit devices of four terminals below one instance of cell, whose ports map to the nets
    of mapping; every other net is named prefix + its name."""
    devices = []
    for name, nets, model in subckts[cell][1]:
        local = tuple(mapping.get(net, prefix + net) for net in nets)
        if model in subckts:
            ports = subckts[model][0]
            if len(ports) != len(local):
                raise error(f"{prefix}{name}: {len(local)} nets for {len(ports)} ports of {model}")
            devices += expand(subckts, model, f"{prefix}{name}.", dict(zip(ports, local)), error)
        elif model.startswith("sky130_fd_pr__") and len(local) == 4:
            devices.append(Device(prefix + name, model, local))
        else:
            raise error(f"{prefix}{name}: unknown model {model} or {len(local)} terminals")
    return devices
