"""Sign-off run folder"""

import os
from pathlib import Path


def resolve(name):
    """Return name inside $SIGNOFF_DIR when it is relative and the variable is set."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def supply(vdd=None):
    """Return vdd if given, else $SIGNOFF_VDD, or raise if neither is a number."""
    if vdd is not None:
        return float(vdd)
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise ValueError("no supply given (set SIGNOFF_VDD or pass --vdd)")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {text!r}") from None
