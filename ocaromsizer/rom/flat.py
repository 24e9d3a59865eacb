"""Flat device list of a generated netlist"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    path: str = field(default="", compare=False)
    model: str = field(default="", compare=False)
    parameters: tuple = field(default=(), compare=False)


def subcircuits(text):
    """Each subcircuit's ports and instance lines."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            bodies[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            bodies[current][1].append(words)
    return bodies


def flatten(text, top, separator="."):
    """Devices of one subcircuit, flattened, with nets named along the hierarchy.

    Inner nets take their instance path joined by separator; each device keeps its own path, its
    instance names joined by '/'.
    """
    bodies = subcircuits(text)
    devices = []

    def walk(name, nets, prefix, path):
        ports, lines = bodies[name]
        local = dict(zip(ports, nets))

        def net(word):
            return local.get(word, prefix + word)

        for words in lines:
            if words[0][0] != "X":
                raise ValueError(f"{name}: element {words[0]} is not a subcircuit or a kit device")
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model:
                settings = tuple(word for word in words if "=" in word)
                parameters = dict(word.split("=") for word in settings)
                kind = "pfet" if "pfet" in model else "nfet"
                devices.append(Device(kind, *(net(word) for word in words[1:5]),
                                      float(parameters["w"]), float(parameters["l"]), path + words[0], model,
                                      settings))
            else:
                walk(words[-1], [net(word) for word in words[1:-1]], f"{prefix}{words[0]}{separator}",
                     f"{path}{words[0]}/")

    walk(top, bodies[top][0], "", "")
    return devices
