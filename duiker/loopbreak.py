"""Bench copy of the core with its loops opened at a gate."""

import re
import sys
from pathlib import Path

from duiker.offset import CopyError, rename

HEADER = """\
* Bench-only copy of the core, written by `python3 -m duiker.loopbreak`; do not edit.
* The gates on {nets} are moved to {gates}, so that a testbench can
* insert its loop-gain sources there. The product netlists are not changed.
"""

# net that drives each loop's gate, and the gate's own net in the copy
BREAKS = {"vsv": "vsg", "vt1g": "vt1t"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def nets_of(text):
    """Every node name used on an instance line."""
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXrRcCvViI":
            names.update(field for field in fields[1:] if "=" not in field)
    return names


def move_gates(postamp, breaks=BREAKS):
    """Move the gate of every MOS device on each driver net to its own gate net."""
    used = nets_of(postamp)
    for gate in breaks.values():
        if gate in used:
            raise CopyError(f"net {gate} is already in the netlist")
    counts = dict.fromkeys(breaks, 0)
    lines = []
    for line in postamp.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] in MOS_MODELS and fields[2] in breaks:
            counts[fields[2]] += 1
            fields[2] = breaks[fields[2]]
            line = " ".join(fields)
        lines.append(line)
    for net, count in counts.items():
        if count == 0:
            raise CopyError(f"no MOS gate on net {net}")
    return "\n".join(lines) + "\n"


def core_copy(postamp, core, breaks=BREAKS):
    """Return the copy of the core from the post-amplifier's and the core's netlists."""
    if not re.search(r"(?im)^\.subckt\s+duiker_postamp\s", postamp):
        raise CopyError("the post-amplifier netlist defines no duiker_postamp")
    if not re.search(r"(?im)^\.subckt\s+core\s", core):
        raise CopyError("the core netlist defines no core")
    names = {"duiker_postamp": "duiker_postamp_loops", "core": "core_loops"}
    text = rename(move_gates(postamp, breaks), names) + "\n" + rename(core, names)
    header = HEADER.format(nets=", ".join(breaks), gates=", ".join(breaks.values()))
    return header + text


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m duiker.loopbreak POSTAMP_NETLIST CORE_NETLIST", file=sys.stderr)
        return 2
    try:
        text = core_copy(Path(arguments[0]).read_text(), Path(arguments[1]).read_text())
    except (OSError, CopyError) as error:
        print(f"loop copy failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
