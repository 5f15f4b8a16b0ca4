#!/usr/bin/env python3
# ============================================================================
# soa.py                 Device-stress measures for a flattened hierarchy
# ============================================================================
"""Write .meas lines for the stress of every npn13G2 and sg13_hv device."""

import argparse
import re
import sys

NPN = re.compile(r"npn13g2\w*$", re.I)
HV = re.compile(r"sg13_hv_[np]mos$", re.I)
GROUNDS = {"0", "gnd"}


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$ ")[0].split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def read(paths):
    """{subcircuit name: (ports, [instance words])}"""
    found, inside = {}, None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = words[1].lower()
                if inside in found and found[inside][0] != ports:
                    raise SystemExit(f"soa: {words[1]} is defined twice with different ports")
                found[inside] = (ports, [])
            elif first.startswith(".ends"):
                inside = None
            elif inside and first[0] == "x":
                found[inside][1].append([word for word in words if "=" not in word])
    return found


def flatten(circuits, name, path, nets, devices, drawn=(), root=None):
    """A drawn cell is simulated as its flat extracted netlist, where a net n
    of an inner instance x1 is named x1_n: below such a cell (root), inner
    net names join their path with '_'."""
    if name not in circuits:
        raise SystemExit(f"soa: no subcircuit {name}")
    ports, instances = circuits[name]
    if len(ports) != len(nets):
        raise SystemExit(f"soa: {path} gives {name} {len(nets)} nets for {len(ports)} ports")
    mapping = dict(zip((port.lower() for port in ports), nets))

    def net(word):
        word = word.lower()
        if word in GROUNDS:
            return "0"
        if word in mapping:
            return mapping[word]
        if root is None or path == root:
            return f"{path}.{word}"
        return f"{root}.{path[len(root) + 1:].replace('.', '_')}_{word}"

    for words in instances:
        master, nodes = words[-1], [net(word) for word in words[1:-1]]
        here = f"{path}.{words[0].lower()}"
        if NPN.match(master):
            devices.append(("npn", here, nodes[:3]))
        elif HV.match(master):
            devices.append(("hv", here, nodes[:4]))
        elif master.lower() in circuits:
            inner = here if root is None and master.lower() in drawn else root
            flatten(circuits, master.lower(), here, nodes, devices, drawn, inner)
    return devices


def measure(name, kind, plus, minus, start=0.0):
    """Control lines for the largest (max) or smallest (min) v(plus) - v(minus),
    from start (seconds) on.

    A .meas card takes neither v(a,b) of inner nodes nor more than 99 par()
    calls in a deck, so the difference is formed as a vector first.  Ground
    has no vector; a device with both terminals grounded has no measure."""
    if plus == "0" and minus == "0":
        return []
    if minus == "0":
        difference = f"v({plus})"
    elif plus == "0":
        difference = f"-v({minus})"
    else:
        difference = f"v({plus})-v({minus})"
    window = f" from={start:g}" if start > 0 else ""
    return [f"let sv = {difference}", f"meas tran {name} {kind} sv{window}"]


def measures(devices, start=0.0):
    lines, count = [], 0
    for kind, where, nodes in devices:
        count += 1
        # reverse Vbe and Vce of an npn, Vgs and Vgd both ways of an hv MOS
        if kind == "npn":
            collector, base, emitter = nodes[:3]
            lines += measure(f"sv_vbe_{count}", "max", emitter, base, start)
            lines += measure(f"sv_vce_{count}", "max", collector, emitter, start)
        else:
            drain, gate, source = nodes[:3]
            lines += measure(f"sv_gsx_{count}", "max", gate, source, start)
            lines += measure(f"sv_gsn_{count}", "min", gate, source, start)
            lines += measure(f"sv_gdx_{count}", "max", gate, drain, start)
            lines += measure(f"sv_gdn_{count}", "min", gate, drain, start)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--top", required=True)
    parser.add_argument("--deck", required=True, help="the file that instantiates TOP")
    parser.add_argument("--instance", required=True, help="TOP's instance name in the deck")
    parser.add_argument("--drawn", action="append", default=[], help="a cell simulated as its extracted layout")
    parser.add_argument("--start", type=float, default=0.0, help="seconds: measure from here on (after a power-up)")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    circuits = read(args.files)
    lines = [line.split() for line in logical_lines(args.deck) if line.split()[0].lower() == args.instance.lower()]
    if len(lines) != 1 or lines[0][-1].lower() != args.top.lower():
        raise SystemExit(f"soa: {args.deck} must instantiate {args.top} once as {args.instance}")
    nets = [word.lower() for word in lines[0][1:-1]]
    drawn = {cell.lower() for cell in args.drawn}
    missing = drawn - set(circuits)
    if missing:
        raise SystemExit(f"soa: no subcircuit {', '.join(sorted(missing))}")
    devices = flatten(circuits, args.top.lower(), args.instance.lower(), nets, [], drawn)
    npn = sum(kind == "npn" for kind, _, _ in devices)
    if not npn or npn == len(devices):
        raise SystemExit(f"soa: {args.top} holds {npn} npn13G2 of {len(devices)} devices; expected both kinds")
    print(f"* Generated by benches/soa.py for {args.top} as {args.instance}: {npn} npn13G2, {len(devices) - npn} hv MOS")
    print(f"* soa_devices = {len(devices)}")
    print("\n".join(measures(devices, args.start)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
