#!/usr/bin/env python3
"""The DQ line's DC resistance, for the benches that place vref at the eye's middle at DC (the
loop and offset benches, design review U1): read from the header that benches/channel/gen_channel.py
writes into benches/channel/channel.spice, each piece's length times its line's Rdc per metre."""

import os
import sys

CHANNEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "channel", "channel.spice")


def channel_rdc(path=CHANNEL):
    """The DQ line's DC resistance in ohm; exits naming the file if its header gives none."""
    rdc, pieces = {}, []
    with open(path) as f:
        for ln in f:
            t = ln[1:].split() if ln.startswith("*") else []
            if len(t) >= 7 and t[0].endswith(":") and "Rdc" in t:
                rdc[t[0][:-1]] = float(t[t.index("Rdc") + 1])
            elif len(t) == 6 and t[5] in ("yes", "no"):
                pieces.append((t[1], float(t[2])))
    if not pieces or any(line not in rdc for line, _ in pieces):
        sys.exit(f"channel_dc: no DC resistance read from {path}")
    return sum(rdc[line] * length for line, length in pieces)


if __name__ == "__main__":
    print(f"{channel_rdc():.4f}")
