from dataclasses import dataclass
from pathlib import Path

MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
          "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt", "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
          "sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__res_xhigh_po": "xres",
          "sky130_fd_pr__cap_mim_m3_1": "mim"}
MOS = ("nfet", "pfet", "nfet_lvt", "pfet_lvt")
TERMINALS = {"res": 3, "xres": 3, "mim": 2} | {kind: 4 for kind in MOS}

# ad, as, pd and ps are the schematic's junction estimates, and the extracted layout has its own
PARAMETERS = {"res": {"w", "l"}, "xres": {"w", "l"}, "mim": {"w", "l"}} | {kind: {"w", "l", "nf", "ad", "as", "pd", "ps"} for kind in MOS}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    nets: tuple
    instances: tuple

    @property
    def units(self):
        return len(self.instances)


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:].strip()}")
            continue
        lines.append((number, text))
    return lines


def instance(path, number, text):
    where = f"{path}:{number}"
    tokens = text.split()
    if not tokens[0].lower().startswith("x"):
        raise SchematicError(f"{where}: only kit devices can be drawn, not '{tokens[0]}'")
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first < 2:
        raise SchematicError(f"{where}: no model in '{text}'")
    model, nets = tokens[first - 1], tuple(tokens[1:first - 1])
    kind = MODELS.get(model)
    if kind is None:
        raise SchematicError(f"{where}: unknown model {model}")
    if len(nets) != TERMINALS[kind]:
        raise SchematicError(f"{where}: a {model} has {TERMINALS[kind]} terminals, and {tokens[0]} has {len(nets)}")

    values = {}
    for token in tokens[first:]:
        key, _, value = token.partition("=")
        if key not in PARAMETERS[kind] or key in values:
            raise SchematicError(f"{where}: unexpected parameter '{token}' on {tokens[0]}")
        try:
            values[key] = float(value)
        except ValueError:
            raise SchematicError(f"{where}: '{token}' on {tokens[0]} is not a number") from None
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise SchematicError(f"{where}: {tokens[0]} has no {' or '.join(missing)}")
    fingers = values.get("nf", 1)
    if fingers != int(fingers) or fingers < 1:
        raise SchematicError(f"{where}: {tokens[0]} has nf={fingers:g}")

    # transistors go by their name without xm_, the others without the x alone, so xr_dly and xc_dly stay apart
    name = tokens[0][1:]
    if kind in MOS and name.lower().startswith("m_"):
        name = name[2:]
    return Device(name, kind, values["w"], values["l"], int(fingers), nets, (tokens[0],))


def read_subcircuit(path, subcircuit=None):
    """The devices of one subcircuit, by name, in the order of the schematic.

    Instances whose names differ in their last letter alone, with one model, one size and the same nets, are one
    device of several units under the name without that letter (xc2_pa and xc2_pb are c2_p with two units)."""
    subcircuit = subcircuit or Path(path).stem
    body, inside, closed = [], False, False
    for number, text in logical_lines(path):
        words = text.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise SchematicError(f"{path}:{number}: a .subckt inside {subcircuit}")
            inside = len(words) > 1 and words[1] == subcircuit.lower()
        elif words[0] == ".ends":
            closed = closed or inside
            inside = False
        elif inside:
            if text.startswith("."):
                raise SchematicError(f"{path}:{number}: {words[0]} cannot be drawn")
            body.append(instance(path, number, text))
    if not closed:
        raise SchematicError(f"{path}: no complete subcircuit {subcircuit}")

    names = [device.name for device in body]
    for name in names:
        if names.count(name) > 1:
            raise SchematicError(f"{path}: two devices are called {name}")
    groups = {}
    for device in body:
        stem = device.name[:-1] if device.name[-1:].isalpha() and len(device.name) > 1 else device.name
        key = (stem, device.kind, device.w, device.l, device.fingers, device.nets)
        groups.setdefault(key, []).append(device)

    devices = {}
    for (stem, *_), members in groups.items():
        if len(members) == 1:
            devices[members[0].name] = members[0]
            continue
        if stem in names or stem in devices:
            raise SchematicError(f"{path}: {stem} would name the units {', '.join(m.name for m in members)} and "
                                 "another device as well")
        first = members[0]
        devices[stem] = Device(stem, first.kind, first.w, first.l, first.fingers, first.nets,
                               tuple(i for member in members for i in member.instances))
    if not devices:
        raise SchematicError(f"{path}: {subcircuit} holds no devices")
    return devices
