from .floorplan import best, build
from .geometry import LayoutError
from .tcl import render

__all__ = ["LayoutError", "best", "build", "render"]
