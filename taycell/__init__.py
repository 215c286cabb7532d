"""Layout primitives for the SKY130 5 V devices."""

from taycell.errors import ParameterError, ToolError

__all__ = ["ParameterError", "ToolError"]
