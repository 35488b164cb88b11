"""Process kits, one module each; kit is the one that this release builds on."""

from novum.kits import sky130 as kit

__all__ = ["kit"]
