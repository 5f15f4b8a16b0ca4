#!/usr/bin/env python3
# ============================================================================
# soa_max.py             Worst device stress from a run's log
# ============================================================================
"""Print the worst of the sv_* measures that soa.py wrote into a deck."""

import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^\s*sv_(vbe|vce|gsx|gsn|gdx|gdn)_(\d+)\s*=\s*(\S+)", re.I)
FIGURES = {"vbe": "vbe_rev_max_v", "vce": "vce_max_v", "vgs": "hv_vgs_max_v"}


def worst(log_text, expected):
    values = {}
    for line in log_text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                value = float(match[3])
            except ValueError:
                raise SystemExit(f"soa_max: unreadable value in {line.strip()!r}")
            if math.isnan(value):
                raise SystemExit(f"soa_max: nan in {line.strip()!r}")
            values[(match[1].lower(), int(match[2]))] = value
    devices = {number for _, number in values}
    if len(devices) != expected:
        raise SystemExit(f"soa_max: {len(devices)} devices measured, {expected} expected")
    found = {}
    for (kind, number), value in values.items():
        if kind in ("gsn", "gdn"):
            kind, value = "vgs", -value
        elif kind in ("gsx", "gdx"):
            kind = "vgs"
        if kind not in found or value > found[kind][0]:
            found[kind] = (value, number)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    parser.add_argument("--measures", required=True, help="the include that soa.py wrote")
    parser.add_argument("--only", default="vbe,vce,vgs")
    args = parser.parse_args(argv)
    for path in (args.log, args.measures):
        if not os.path.exists(path):
            raise SystemExit(f"soa_max: {path} is missing")
    header = re.search(r"soa_devices = (\d+)", open(args.measures).read())
    if not header:
        raise SystemExit(f"soa_max: {args.measures} does not say how many devices it measures")
    found = worst(open(args.log, errors="replace").read(), int(header[1]))
    for kind in args.only.split(","):
        if kind not in found:
            raise SystemExit(f"soa_max: no {kind} measure in the log")
        value, number = found[kind]
        print(f"* worst {kind}: device {number}")
        print(f"{FIGURES[kind]} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
