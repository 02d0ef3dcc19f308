"""Bench copy of the channel with a skewed stage 1 input pair."""

import re
import sys
from pathlib import Path

HEADER = """\
* Bench-only copy of duiker_rx, written by `python3 -m duiker.offset`; do not edit.
* The stage 1 input device on vpre is {scale} times its drawn width, which
* gives stage 1 a known input offset. The product netlists are not changed.
"""

INPUT_DEVICE = "XM11"


class CopyError(RuntimeError):
    """A netlist that the copy cannot be made from."""


def rename(text, names):
    """Rename subcircuits where they are defined and where they are instantiated."""
    for old, new in names.items():
        text = re.sub(rf"(?im)^(\.subckt\s+){old}(?=\s)", rf"\g<1>{new}", text)
        text = re.sub(rf"(?im)^(x\S*\s.*\s){old}\s*$", rf"\g<1>{new}", text)
    return text


def skew(postamp, scale="offset_scale"):
    """Scale the width of the stage 1 input device on vpre by the parameter scale."""
    pattern = rf"(?im)^({INPUT_DEVICE}\s+\S+\s+vpre\s+.*?\bw=)([0-9.]+[a-z]*)(?=\s)"
    text, count = re.subn(pattern, lambda match: f"{match[1]}{{{match[2]}*{scale}}}", postamp)
    if count != 1:
        raise CopyError(f"found {count} devices {INPUT_DEVICE} with their gate on vpre, not one")
    return text


def channel(postamp, core, receiver):
    """Return the offset copy of the channel from the three netlists' texts."""
    if not re.search(r"(?im)^\.subckt\s+duiker_postamp\s", postamp):
        raise CopyError("the post-amplifier netlist defines no duiker_postamp")
    receiver = re.sub(r"(?im)^\.include\s+core\.spice\s*$", "", receiver)
    names = {"duiker_postamp": "duiker_postamp_offset", "core": "core_offset", "duiker_rx": "duiker_rx_offset"}
    parts = [rename(skew(postamp), names), rename(core, names), rename(receiver, names)]
    for new in names.values():
        if not re.search(rf"(?im)^\.subckt\s+{new}\s", "\n".join(parts)):
            raise CopyError(f"no subcircuit {new} in the copy")
    return HEADER.format(scale="offset_scale") + "\n".join(parts)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m duiker.offset POSTAMP_NETLIST SPICE_FOLDER", file=sys.stderr)
        return 2
    postamp, folder = Path(arguments[0]), Path(arguments[1])
    try:
        text = channel(postamp.read_text(), (folder / "core.spice").read_text(),
                       (folder / "duiker_rx.spice").read_text())
    except (OSError, CopyError) as error:
        print(f"offset copy failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
