"""Bitstream files: a header line with the bit count and clock, then the bits as 0 and 1."""

import numpy as np


class BitstreamError(ValueError):
    pass


def write(path, bits, fs_hz, note=""):
    bits = np.asarray(bits).astype(int)
    if not np.all((bits == 0) | (bits == 1)):
        raise BitstreamError("bits must be 0 or 1")
    with open(path, "w") as out:
        out.write(f"# tatra bitstream bits={len(bits)} fs_hz={fs_hz:.9g}")
        if note:
            out.write(f" {note}")
        out.write("\n")
        text = "".join("1" if b else "0" for b in bits)
        for start in range(0, len(text), 64):
            out.write(text[start:start + 64] + "\n")


def read(path):
    """Returns (bits as +-1 floats, fs_hz). A short, long or garbled file raises."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BitstreamError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or not lines[0].startswith("# tatra bitstream"):
        raise BitstreamError(f"{path}: no bitstream header")
    fields = dict(item.split("=", 1) for item in lines[0].split()[3:] if "=" in item)
    try:
        count = int(fields["bits"])
        fs_hz = float(fields["fs_hz"])
    except (KeyError, ValueError) as error:
        raise BitstreamError(f"{path}: header lacks bits or fs_hz") from error
    text = "".join(line.strip() for line in lines[1:])
    if set(text) - {"0", "1"}:
        raise BitstreamError(f"{path}: characters other than 0 and 1")
    if len(text) != count:
        raise BitstreamError(f"{path}: header says {count} bits, file holds {len(text)}")
    bits = np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
    return 2.0 * bits - 1.0, fs_hz
