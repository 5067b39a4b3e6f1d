"""OTA netlist from the sizes"""

from functools import lru_cache

from veralo import restc, spice
from veralo.layout import mos_junctions

PORTS = ("inp", "inn", "outp", "outn", "vcm", "iref", "vdd", "vss")
KIT_RESISTOR = restc.DEVICE
CORRECTED_RESISTOR = restc.CORRECTED
MIM = "sky130_fd_pr__cap_mim_m3_1"


@lru_cache(maxsize=None)
def finger_junctions(finger_um, length_um, fingers):
    """Drawn source and drain area and perimeter of one finger, averaged over a row of fingers."""
    totals = mos_junctions(finger_um, length_um, fingers)
    return {key: value / fingers for key, value in totals.items()}


def device_line(device):
    junctions = finger_junctions(device.finger_um, device.length_um, device.fingers)
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{spice.DEVICES[device.kind]} w={device.finger_um:g} l={device.length_um:g} nf=1 m={device.fingers} "
            f"ad={junctions['ad']:.4g} as={junctions['as']:.4g} pd={junctions['pd']:.4g} ps={junctions['ps']:.4g}")


def resistor_lines(resistor, model):
    nodes = [resistor.a] + [f"{resistor.name.lower()}_{index}" for index in range(1, resistor.segments)] + [resistor.b]
    return [f"X{resistor.name}{index} {nodes[index]} {nodes[index + 1]} vss {model} w={resistor.width_um:g} "
            f"l={resistor.length_um:g}" for index in range(resistor.segments)]


def subckt(sizes, name="ota", resistor=KIT_RESISTOR):
    """The whole OTA as one subcircuit; resistor names the res_xhigh_po device to call."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [device_line(device) for device in sizes.devices]
    lines += [f"X{cap.name} {cap.top} {cap.bottom} {MIM} w={cap.side_um:g} l={cap.side_um:g} m=1"
              for cap in sizes.capacitors]
    for item in sizes.resistors:
        lines += resistor_lines(item, resistor)
    lines.append(f".ends {name}")
    return "\n".join(lines)


def nets(sizes):
    """Every net inside the OTA, ports excepted, the resistor chains' inner nets included."""
    found = set()
    for device in sizes.devices:
        found.update((device.drain, device.gate, device.source))
    for cap in sizes.capacitors:
        found.update((cap.top, cap.bottom))
    for item in sizes.resistors:
        found.update((item.a, item.b))
        found.update(f"{item.name.lower()}_{index}" for index in range(1, item.segments))
    return sorted(found - set(PORTS))
