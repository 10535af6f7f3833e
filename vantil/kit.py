"""Paths into the process kit."""

import os
from pathlib import Path


class KitError(RuntimeError):
    """A kit file that is missing or cannot be read."""


def kit_path(*parts, what="kit file"):
    """A file or folder under $PDK_ROOT/sky130A, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.exists():
        raise KitError(f"{what} not found: {path}")
    return path
