"""Clock period of the benches"""

import re
from pathlib import Path

SOURCES = Path(__file__).resolve().parents[1] / "benches" / "clock.sp"
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def period(path=SOURCES):
    """The period parameter of the bench clock, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no bench clock")
    found = re.findall(r"^\.param\b.*?\bperiod\s*=\s*([0-9.]+(?:e-?[0-9]+)?)([munp]?)\b", path.read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} period parameters, one expected")
    number, scale = found[0]
    return float(number) * SCALES[scale.lower()]
