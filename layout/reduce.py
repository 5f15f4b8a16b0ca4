# ============================================================================
# reduce.py              Reduced extraction of the drawn core
# ============================================================================
"""Magic's netlist of the core, cheaper to simulate and describing the same circuit."""

import re
import sys
from collections import defaultdict

import numpy as np

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
SUMMED = ("as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """A SPICE number, such as 2.38u or 1.2e-16."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"reduce: not a number: {text!r}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def show(value):
    return f"{value:.6g}"


class Netlist:
    """The one .subckt of a flat extraction."""

    def __init__(self, text):
        lines, self.head, self.devices, self.caps, self.other = [], None, [], [], []
        for raw in text.splitlines():
            if raw.startswith("+"):
                if not lines:
                    raise ValueError("reduce: a continuation line comes first")
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                if self.head:
                    raise ValueError("reduce: more than one .subckt")
                self.head = words
            elif key == ".ends":
                continue
            elif key.startswith("c") and len(words) == 4:
                self.caps.append((words[1], words[2], number(words[3])))
            elif key.startswith("rfloat"):
                continue                    # written again for nets that still float
            elif key.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if len(nodes) < 3:
                    raise ValueError(f"reduce: cannot read {line[:60]!r}")
                self.devices.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "values": values})
            else:
                raise ValueError(f"reduce: cannot read {line[:60]!r}")
        if not self.head:
            raise ValueError("reduce: no .subckt")

    @property
    def ports(self):
        return self.head[2:]


def merge_fingers(devices):
    """One device for each set of parallel fingers of equal l and finger width."""
    # The kit's PSP wrapper splits w by ng, and its mismatch scales with the summed w*l.
    groups, order = defaultdict(list), []
    for device in devices:
        if not MOS.match(device["model"]):
            order.append(("one", device))
            continue
        d, g, s, b = device["nodes"]
        rest = tuple(sorted((k, v) for k, v in device["values"].items() if k not in SUMMED + ("w", "ng")))
        width = number(device["values"]["w"]) / number(device["values"].get("ng", "1"))
        key = (device["model"], tuple(sorted((d, s))), g, b, round(width * 1e9), rest)
        if key not in groups:
            order.append(("group", key))
        groups[key].append(device)
    merged = []
    for kind, item in order:
        if kind == "one":
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain = first["nodes"][0]
        values = dict(first["values"])
        values["w"] = show(sum(number(f["values"]["w"]) for f in fingers))
        values["ng"] = str(sum(int(number(f["values"].get("ng", "1"))) for f in fingers))
        sums = dict.fromkeys(SUMMED, 0.0)
        for f in fingers:
            same = f["nodes"][0] == drain
            for key in SUMMED:
                # a finger drawn the other way round has its drain on our source
                side = key if same else {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
                sums[side] += number(f["values"].get(key, "0"))
        values.update({key: show(value) for key, value in sums.items()})
        merged.append({"name": first["name"], "nodes": first["nodes"], "model": first["model"], "values": values})
    return merged


def drop_dummies(devices):
    """Devices with every terminal on one net."""
    return [device for device in devices if len(set(device["nodes"])) > 1]


def eliminate_floating(caps, kept):
    """Removes the nets that only capacitors touch; kept holds every other net."""
    # The Schur complement of the capacitance matrix is exact at every frequency.
    floating = {n for a, b, _ in caps for n in (a, b)} - set(kept)
    if not floating:
        return caps, 0
    neighbours = defaultdict(set)
    for a, b, _ in caps:
        neighbours[a].add(b)
        neighbours[b].add(a)
    result = [(a, b, c) for a, b, c in caps if a not in floating and b not in floating]
    seen, clusters = set(), []
    for start in sorted(floating):
        if start in seen:
            continue
        cluster, stack = set(), [start]
        while stack:
            node = stack.pop()
            if node in cluster:
                continue
            cluster.add(node)
            stack.extend(n for n in neighbours[node] if n in floating)
        seen |= cluster
        clusters.append(cluster)
    added = defaultdict(float)
    for cluster in clusters:
        inner = sorted(cluster)
        outer = sorted({n for node in cluster for n in neighbours[node]} - cluster)
        index = {n: i for i, n in enumerate(inner + outer)}
        size = len(index)
        matrix = np.zeros((size, size))
        for a, b, c in caps:
            if a in index and b in index and (a in cluster or b in cluster) and a != b:
                i, j = index[a], index[b]
                matrix[i, i] += c
                matrix[j, j] += c
                matrix[i, j] -= c
                matrix[j, i] -= c
        f = len(inner)
        reduced = matrix[f:, f:] - matrix[f:, :f] @ np.linalg.solve(matrix[:f, :f], matrix[:f, f:])
        for i in range(len(outer)):
            for j in range(i + 1, len(outer)):
                if -reduced[i, j] > 0:
                    added[outer[i], outer[j]] += -reduced[i, j]
    result += [(a, b, c) for (a, b), c in sorted(added.items()) if c > 1e-21]
    return result, len(floating)


def with_schematic_values(devices, schematic_texts):
    """selft=0 on every npn13G2, where the schematic has it on every one."""
    lines = [line.split("$")[0] for text in schematic_texts for line in text.splitlines()]
    stated = [line for line in lines if line[:1] in "xX" and re.search(r"\bnpn13g2\b", line, re.I)]
    if not stated:
        raise ValueError("reduce: no npn13G2 in the schematic")
    if any("selft=0" not in line.lower() for line in stated):
        raise ValueError("reduce: an npn13G2 of the schematic keeps self-heating; carry it per device")
    for device in devices:
        if device["model"].lower() == "npn13g2":
            device["values"]["selft"] = "0"
    return devices


def reduce(text, schematic_texts):
    netlist = Netlist(text)
    devices = with_schematic_values(merge_fingers(drop_dummies(netlist.devices)), schematic_texts)
    kept = {n for d in devices for n in d["nodes"]} | set(netlist.ports)
    caps = [(a, b, c) for a, b, c in netlist.caps if a != b and c > 0]
    caps, gone = eliminate_floating(caps, kept)
    lines = [f"* dfo_core, Magic's extraction reduced by layout/reduce.py (generated; do not edit)",
             " ".join(netlist.head)]
    for device in devices:
        values = " ".join(f"{k}={v}" for k, v in device["values"].items())
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {values}".rstrip())
    lines += [f"Cw{n} {a} {b} {show(c)}" for n, (a, b, c) in enumerate(caps)]
    lines.append(f".ends {netlist.head[1]}")
    summary = (len(netlist.devices), len(devices), len(netlist.caps), len(caps), gone,
               sum(c for *_, c in netlist.caps), sum(c for *_, c in caps))
    return "\n".join(lines) + "\n", summary


def main(args):
    if len(args) < 3:
        raise SystemExit("usage: reduce.py MAGIC.spice OUT.spice SCHEMATIC.sp ...")
    source, target, schematics = args[0], args[1], args[2:]
    with open(source) as handle:
        text = handle.read()
    texts = []
    for path in schematics:
        with open(path) as handle:
            texts.append(handle.read())
    out, (d0, d1, c0, c1, gone, f0, f1) = reduce(text, texts)
    with open(target, "w") as handle:
        handle.write(out)
    print(f"reduce: {d0} -> {d1} devices, {c0} -> {c1} capacitors, {gone} floating nets gone, "
          f"{f0 * 1e15:.1f} -> {f1 * 1e15:.1f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
