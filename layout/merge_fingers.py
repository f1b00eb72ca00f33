"""Merge the parallel fingers of a flat Magic extraction into one device each.

    python3 layout/merge_fingers.py build/layout/core/ext/core.spice circuits/core.spice core OUT
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise NetlistError(f"no subcircuit {name}")


def clean(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def parse_device(line):
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"device without a model: {line}")
    return {"name": words[0], "nets": [clean(n) for n in nets[:-1]],
            "model": nets[-1], "params": params}


# Magic names poly resistors by the kit's per-width wrappers (res_high_po_5p73 and so on),
# whose m ngspice drops unless some generic poly resistor in the same deck carries an m
# too. They are written as the generic model with the wrapper's width, which is what the
# wrapper instantiates and what the schematic writes.
WIDTH_NAMED = re.compile(r"(sky130_fd_pr__res_(?:x?high)_po)_(\d+)p(\d+)")


def generic_resistor(device):
    match = WIDTH_NAMED.fullmatch(device["model"])
    if match:
        device["model"] = match.group(1)
        device["params"]["w"] = float(f"{match.group(2)}.{match.group(3)}")
    return device


def merge(extracted, schematic, cell):
    ports = subckt_ports(schematic, cell)
    body = None
    devices = []
    capacitors = []
    for line in logical_lines(extracted):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != cell:
                raise NetlistError(f"extracted cell is {words[1]}, not {cell}")
            body = [clean(w) for w in words[2:]]
        elif head == ".ends":
            break
        elif body is None:
            raise NetlistError(f"statement outside the subcircuit: {line}")
        elif head.startswith("x"):
            devices.append(generic_resistor(parse_device(line)))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"unexpected capacitor line: {line}")
            capacitors.append((clean(words[1]), clean(words[2]), number(words[3])))
        else:
            raise NetlistError(f"unexpected element: {line}")
    if body is None:
        raise NetlistError("no subcircuit in the extracted netlist")
    if sorted(body) != sorted(ports):
        raise NetlistError(f"ports {sorted(body)} differ from the schematic's {sorted(ports)}")

    # Fingers on the same gate, bulk and diffusion pair become one device of their
    # summed width with nf, as the schematic writes it. Written with m instead, every
    # finger would share the mismatch draw of a single finger, about ten times the
    # offset of the whole device. Magic puts each diffusion net's whole area on one of
    # its fingers, so areas and perimeters are summed per net.
    groups = {}
    order = []
    for device in devices:
        params = device["params"]
        if "fet" in device["model"]:
            if len(device["nets"]) != 4:
                raise NetlistError(f"MOS {device['name']} has {len(device['nets'])} nets")
            drain, gate, source, bulk = device["nets"]
            fingers = params.get("nf", 1.0)
            key = ("mos", device["model"], gate, bulk, frozenset((drain, source)),
                   round(params["l"], 6), round(params["w"] / fingers, 6))
            if key not in groups:
                groups[key] = {"model": device["model"], "drain": drain, "gate": gate,
                               "source": source, "bulk": bulk, "l": params["l"], "w": 0.0,
                               "nf": 0.0, "area": {}, "perimeter": {}}
                order.append(key)
            group = groups[key]
            group["w"] += params["w"] * params.get("m", 1.0)
            group["nf"] += fingers * params.get("m", 1.0)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                scale = params.get("m", 1.0)
                group["area"][net] = group["area"].get(net, 0.0) + params.get(area, 0.0) * scale
                group["perimeter"][net] = (group["perimeter"].get(net, 0.0)
                                           + params.get(perimeter, 0.0) * scale)
        else:
            sizes = tuple(sorted((k, round(v, 9)) for k, v in params.items() if k != "m"))
            key = ("other", device["model"], tuple(device["nets"]), sizes)
            if key not in groups:
                groups[key] = {"model": device["model"], "nets": device["nets"],
                               "params": dict(sizes), "m": 0.0}
                order.append(key)
            groups[key]["m"] += params.get("m", 1.0)

    out = [f"* {cell}, extracted by Magic with its parallel fingers merged (layout/merge_fingers.py)",
           f".subckt {cell} " + " ".join(ports)]
    for index, key in enumerate(order):
        group = groups[key]
        if key[0] == "mos":
            drain, source = group["drain"], group["source"]
            if drain == source:
                area = group["area"][drain] / 2.0
                perimeter = group["perimeter"][drain] / 2.0
                values = (area, area, perimeter, perimeter)
            else:
                values = (group["area"][drain], group["area"][source],
                          group["perimeter"][drain], group["perimeter"][source])
            out.append(f"XM{index} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
                       f"w={group['w']:.8g} l={group['l']:.8g} nf={group['nf']:.8g} "
                       f"ad={values[0]:.8g} as={values[1]:.8g} "
                       f"pd={values[2]:.8g} ps={values[3]:.8g}")
        else:
            sizes = " ".join(f"{k}={v:.8g}" for k, v in group["params"].items())
            count = f" m={group['m']:.8g}" if group["m"] != 1.0 else ""
            out.append(f"X{index} {' '.join(group['nets'])} {group['model']} {sizes}{count}")
    for index, (net_a, net_b, value) in enumerate(capacitors):
        out.append(f"C{index} {net_a} {net_b} {value:.8g}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.stderr.write(__doc__)
        return 2
    extracted, schematic, cell, target = argv[1:]
    with open(extracted) as handle:
        extracted_text = handle.read()
    with open(schematic) as handle:
        schematic_text = handle.read()
    try:
        result = merge(extracted_text, schematic_text, cell)
    except NetlistError as problem:
        sys.stderr.write(f"merge_fingers: {problem}\n")
        return 1
    with open(target, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
