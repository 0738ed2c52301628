"""Least VDS - VDSAT over the MOS devices of some cells, from ngspice's `show m : vds vdsat id` listing."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# A MOS capacitor or a dummy carries no drain current. Its VDS is zero in a schematic, but in an
# extracted cell a dummy's drain and source can come out as two nets some 10 nV apart, so it is
# told apart by its current: every signal device of the amplifiers carries 100 nA or more.
IDLE_CURRENT = 1e-9


@dataclass
class Device:
    name: str
    vds: float
    vdsat: float
    current: float = 0.0

    @property
    def margin(self):
        # BSIM4 gives both in the n-channel sense; a drain and source swapped by extraction reverse VDS
        return abs(self.vds) - abs(self.vdsat)


def parse_listing(text):
    """Devices of every block of the listing, in order; any row that doesn't line up is an error."""
    devices = []
    block = None

    def close(block):
        if block is None:
            return
        names = block.get("device")
        if names is None:
            raise ValueError("a block of the listing has no device row")
        for key in ("vds", "vdsat", "id"):
            if key not in block:
                raise ValueError(f"a block of the listing has no {key} row")
            if len(block[key]) != len(names):
                raise ValueError(f"{len(block[key])} {key} values for {len(names)} devices")
        for name, vds, vdsat, current in zip(names, block["vds"], block["vdsat"], block["id"]):
            try:
                values = float(vds), float(vdsat), float(current)
            except ValueError:
                raise ValueError(f"{name}: VDS {vds!r}, VDSAT {vdsat!r}, ID {current!r} are not numbers") from None
            if not all(map(math.isfinite, values)):
                raise ValueError(f"{name}: VDS {vds}, VDSAT {vdsat}, ID {current} are not finite")
            devices.append(Device(name, *values))

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "device":
            close(block)
            block = {"device": words[1:]}
        elif key in ("model", "vds", "vdsat", "id"):
            if block is None:
                raise ValueError(f"a {key} row comes before any device row")
            if key in block:
                raise ValueError(f"a block has two {key} rows")
            block[key] = words[1:]
        elif key.endswith(":") and key.lower() not in ("error:", "warning:"):
            # the model's title starts the next block
            close(block)
            block = None
        else:
            raise ValueError(f"unexpected line in the listing: {line.strip()!r}")
    close(block)
    return devices


def least_margin(devices, prefixes):
    """The device with the least margin under any prefix; every prefix must hold an active device."""
    chosen = []
    for prefix in prefixes:
        under = [device for device in devices if device.name.startswith(prefix)]
        active = [device for device in under if abs(device.current) >= IDLE_CURRENT]
        if not active:
            raise ValueError(f"no MOS device under {prefix} carries current ({len(under)} found)")
        chosen.extend(active)
    return min(chosen, key=lambda device: device.margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="file written by `show m : vds vdsat id`, in $SIGNOFF_DIR if relative")
    parser.add_argument("--under", nargs="+", default=["m.xdut.xcore.xea.", "m.xdut.xcore.xfol."],
                        help="device name prefixes (ngspice cuts a name after 20 characters)")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", "."), arguments.listing)
    try:
        worst = least_margin(parse_listing(path.read_text()), arguments.under)
    except (OSError, ValueError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    print(f"least headroom at {worst.name}: VDS {abs(worst.vds):.4f} V, VDSAT {abs(worst.vdsat):.4f} V")
    print(f"margin_mv = {worst.margin * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
