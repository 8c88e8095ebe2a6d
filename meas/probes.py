"""Device-current probes of the core, found by terminals in the schematic or the extracted netlist.

The extracted core is flat and its devices are renumbered, one instance a finger, so a branch
current is the signed sum of every finger whose terminals sit on that branch.
"""

from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError

# Both of the kit's MOS are OSDI instances (N...), so both are probed as @n; a probe of a vector
# that does not exist reads zero in ngspice, so summed() refuses a branch that reads zero throughout
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "n"}


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def name(self):
        """The instance's own name as drawn, without the subcircuit prefix (MU0 for xdut.xdac.xmu0)."""
        own = self.path.rsplit(".", 1)[-1]
        return own[1:] if own.startswith("x") else own

    def output(self, quantity):
        """An operating-point output of the kit's PSP model: ids, vds, vdss and so on."""
        return f"@{MOS[self.model]}.{self.path}.n{self.model}[{quantity}]"

    @property
    def current(self):
        return self.output("ids")


def subcircuits(text):
    """Subcircuit bodies by name: ports and instance lines, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"a .subckt line without a name: '{line}'")
            current = cells.setdefault(words[1].lower(), ([word.lower() for word in words[2:] if "=" not in word], []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current[1].append([word.lower() for word in words if "=" not in word])
    return cells


def core_devices(text, top="core", path="xdut.xcore"):
    """Every MOS of the core, with its terminals named as the core's own nets."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, prefix, nets, depth):
        if depth > 8:
            raise MeasurementError(f"subcircuit {name} nests too deep")
        ports, body = cells[name]
        if len(ports) != len(nets):
            raise MeasurementError(f"subcircuit {name} has {len(ports)} ports, called with {len(nets)}")
        local = dict(zip(ports, nets))
        for words in body:
            instance, terminals, model = words[0], words[1:-1], words[-1]
            mapped = [local.get(net, f"{prefix}.{net}") for net in terminals]
            if model in MOS:
                if len(mapped) != 4:
                    raise MeasurementError(f"{prefix}.{instance}: a MOS with {len(mapped)} terminals")
                devices.append(Device(f"{prefix}.{instance}", model, *mapped[:3]))
            elif model in cells:
                walk(model, f"{prefix}.{instance}", mapped, depth + 1)

    walk(top, path, cells[top][0], 0)
    return devices


def netlist_devices(netlist, schematic_core):
    """The core's devices from a simulated netlist, adding the schematic core where it holds only the leaves."""
    text = Path(netlist).read_text(errors="replace")
    if not any(line.lower().split()[:2] == [".subckt", "core"] for line in text.splitlines() if line.strip()):
        text += "\n" + Path(schematic_core).read_text()
    return core_devices(text)


def between(devices, gates, node, others):
    """The devices whose gate is in gates, with one channel end on node and the other on one of the others."""
    found = [device for device in devices
             if device.gate in gates and {device.drain, device.source} & {node} and {device.drain, device.source} & set(others)]
    if not found:
        raise MeasurementError(f"no device with its gate on {'/'.join(gates)} between {node} and {'/'.join(others)}")
    return found


def branch(devices, gates, node, others):
    """Current between node and the others, summed over the devices whose gate is in gates.

    The kit's model gives ids as the conduction current, positive whichever terminal is named
    the drain (the extracted fingers alternate), so every finger adds.
    """
    return [f"+{device.current}" for device in between(devices, gates, node, others)]


def expression(terms):
    return "(" + " ".join(terms) + ")"


def quad_side(devices, side):
    """Current that the quad carries from the loads into d1p or d1n (side 'p' or 'n')."""
    return branch(devices, ("lgp", "lgn"), f"d1{side}", ("outp", "outn"))


def m1_side(devices, side):
    """Current of M1 (side 'p') or M2 (side 'n')."""
    return branch(devices, (f"if{side}",), "vss", (f"d1{side}",))


def m1_devices(devices, side):
    """The fingers of M1 (side 'p') or M2 (side 'n')."""
    return between(devices, (f"if{side}",), "vss", (f"d1{side}",))


def follower_devices(devices, side):
    """The fingers of M9 (side 'p') or M10 (side 'n'): the PMOS from the follower source to vss.

    The follower source is xgm.fsp inside the schematic core and xgm_fsp in the extracted core's
    flat netlist.
    """
    names = {f"xdut.xcore.xgm.fs{side}", f"xdut.xcore.xgm_fs{side}"}
    found = [device for device in devices
             if device.model == "sg13_lv_pmos" and {device.drain, device.source} in ({name, "vss"} for name in names)]
    if not found:
        raise MeasurementError(f"no PMOS between the follower source fs{side} and vss")
    return found


def instance_of(text, parent, cell):
    """The name of the one instance of cell inside parent (xdac for trim_dac in mixer)."""
    cells = subcircuits(text)
    if parent not in cells:
        raise MeasurementError(f"no subcircuit {parent}")
    names = [words[0] for words in cells[parent][1] if words[-1] == cell]
    if len(names) != 1:
        raise MeasurementError(f"expected one instance of {cell} in {parent}, found {len(names)}")
    return names[0]


def dac_devices(netlist, mixer):
    """Every MOS of the trim DAC, from its schematic netlist, named by its path under the mixer in xdut."""
    text = Path(netlist).read_text(errors="replace")
    path = "xdut." + instance_of(Path(mixer).read_text(errors="replace"), "mixer", "trim_dac")
    return core_devices(text, top="trim_dac", path=path)


def switch_pairs(devices):
    """Quad currents by output: what each output's switches carry."""
    return {output: branch(devices, ("lgp", "lgn"), output, ("d1p", "d1n")) for output in ("outp", "outn")}
