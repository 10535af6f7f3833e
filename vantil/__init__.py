"""VANTIL: SKY130 analog layout primitives."""

from .magic import Cell, Layout, Rect
from .rules import RuleError

__all__ = ["Cell", "Layout", "Rect", "RuleError"]
