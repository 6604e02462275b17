"""DNL and INL with the end-point LSB, and the ramp records they are read from."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Linearity:
    dnl: np.ndarray      # (..., codes - 1), dnl[..., i] is the step into code i + 1
    inl: np.ndarray      # (..., codes)
    lsb: np.ndarray      # (...,) V

    def peak_dnl(self):
        return np.max(np.abs(self.dnl), axis=-1)

    def peak_inl(self):
        return np.max(np.abs(self.inl), axis=-1)

    def worst_dnl_code(self):
        return np.argmax(np.abs(self.dnl), axis=-1) + 1

    def worst_inl_code(self):
        return np.argmax(np.abs(self.inl), axis=-1)


def extract(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] < 3:
        raise ValueError("a ramp needs at least three codes")
    codes = levels.shape[-1]
    lsb = (levels[..., -1] - levels[..., 0]) / (codes - 1)
    if np.any(~np.isfinite(lsb)) or np.any(lsb <= 0):
        raise ValueError("the ramp does not rise from its first code to its last")
    dnl = np.diff(levels, axis=-1) / lsb[..., None] - 1
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(codes)
    return Linearity(dnl, inl, lsb)


def read_ramp(path, codes):
    """Levels of a ramp record: one 'code level' pair a line, every code once, in order.

    Blank lines and lines starting with '#' are skipped; anything else that is not
    exactly an integer code and a finite level raises ValueError, as does a missing,
    repeated or out-of-order code.
    """
    levels = []
    with open(path) as record:
        for number, line in enumerate(record, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.replace(",", " ").split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a code and a level")
            try:
                code = int(fields[0])
                level = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line") from None
            if code != len(levels):
                raise ValueError(f"{path}:{number}: code {code} where {len(levels)} was due")
            if not np.isfinite(level):
                raise ValueError(f"{path}:{number}: level is not finite")
            levels.append(level)
    if len(levels) != codes:
        raise ValueError(f"{path}: {len(levels)} codes of {codes}")
    return np.array(levels)
