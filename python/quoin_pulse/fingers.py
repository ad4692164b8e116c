"""Device probes that hold on an extraction, where instances are renumbered one finger each.

A device is found by its model and the nets on its terminals, which the extraction keeps
from the schematic. A finger may be drawn with drain and source swapped; the kit's PSP device
reports ids and vsat in its own conducting direction, so such a finger needs no change of sign.
"""

import argparse
import sys
from pathlib import Path

from .waves import MeasurementError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(path, cell):
    """The MOS instances of one subcircuit: (name, drain, gate, source, model), nets in lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, result = False, False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if word.lower() in MOS), None)
            if model:
                nets = words[1:words.index(model)]
                if len(nets) != 4:
                    raise MeasurementError(f"{path}: {words[0]} has {len(nets)} nets, not 4")
                result.append((words[0].lower(), *(net.lower() for net in nets[:3]), model.lower()))
    if not found:
        raise MeasurementError(f"{path}: no subcircuit {cell}")
    return result


def fingers(instances, model, drain, gate, source):
    """Names of every finger of one device, in either orientation of drain and source."""
    drain, gate, source = drain.lower(), gate.lower(), source.lower()
    return [name for name, d, g, s, kind in instances
            if kind == model.lower() and g == gate and {d, s} == {drain, source} and drain != source]


def read_roles(path):
    """Roles of a probe file: one device a line, 'role model drain gate source'."""
    roles = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5 or words[1].lower() not in MOS:
            raise MeasurementError(f"{path}:{number}: expected 'role model drain gate source'")
        roles.append(words)
    if not roles:
        raise MeasurementError(f"{path}: names no device")
    return roles


def probes(netlist, cell, instance, roles):
    """ngspice lines that define, for each role, its summed drain current and least saturation margin.

    The current vector is id_ROLE (drain to source, amperes) and the margin sat_ROLE_mv, the
    least of the fingers' vsat (vds - vdsat, positive when saturated) in millivolts.
    """
    instances = devices(netlist, cell)
    saves, currents, margins = [], [], []
    for role, model, drain, gate, source in roles:
        found = fingers(instances, model, drain, gate, source)
        if not found:
            raise MeasurementError(f"{netlist}: no {model} with drain {drain}, gate {gate} and source {source} in {cell}")
        # the kit's MOS subcircuits hold one PSP device named n<model>
        paths = [f"@n.{instance}.{name}.n{model.lower()}" for name in found]
        saves += [f"save {path}[ids]" for path in paths]
        currents.append(f"let id_{role} = " + " + ".join(f"{path}[ids]" for path in paths))
        margins += [f"let sat_{role}_{index} = {path}[vsat]" for index, path in enumerate(paths)]
        margins.append(f"compose sat_{role} values " + " ".join(f"$&sat_{role}_{index}" for index in range(len(paths))))
        margins.append(f"let sat_{role}_mv = 1e3*vecmin(sat_{role})")
    return saves, currents, margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quoin_pulse.fingers")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("instance")
    parser.add_argument("roles")
    parser.add_argument("part", choices=["saves", "currents", "margins"])
    args = parser.parse_args(argv)
    try:
        saves, currents, margins = probes(args.netlist, args.cell, args.instance, read_roles(args.roles))
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join({"saves": saves, "currents": currents, "margins": margins}[args.part]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
