"""Code records: one header line with the count, then one code a line."""

from pathlib import Path

import numpy as np

from .search import FULL_SCALE


def write_codes(path, codes):
    codes = np.asarray(codes, dtype=int)
    Path(path).write_text(f"codes {codes.size}\n" + "\n".join(str(code) for code in codes) + "\n")


def read_codes(path):
    """The codes of a record, which must hold exactly its stated count of whole codes in range."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if len(header) != 2 or header[0] != "codes" or not header[1].isdigit():
        raise ValueError(f"{path}: no code count on the first line")
    body = [line.strip() for line in lines[1:] if line.strip()]
    if len(body) != int(header[1]):
        raise ValueError(f"{path}: {len(body)} codes, {header[1]} stated")
    if not all(line.isdigit() for line in body):
        raise ValueError(f"{path}: a line is not a whole code")
    codes = np.array([int(line) for line in body])
    if codes.size and codes.max() > FULL_SCALE:
        raise ValueError(f"{path}: a code lies above {FULL_SCALE}")
    return codes
