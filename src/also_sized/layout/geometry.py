from dataclasses import dataclass

GRID = 5  # nm, Magic's internal unit under sky130A


class LayoutError(ValueError):
    pass


def nm(value_um):
    """Microns to whole nanometres, refusing values off the 5 nm grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise LayoutError(f"{value_um} um is not on the {GRID} nm grid")
    return value


def snap(value):
    return GRID * round(value / GRID)


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x1 > self.x2 or self.y1 > self.y2:
            raise LayoutError(f"inverted rectangle {self}")

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, amount):
        return Rect(self.x1 - amount, self.y1 - amount, self.x2 + amount, self.y2 + amount)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


    def spacing(self, other):
        """Edge to edge distance, zero when the two touch or overlap."""
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0)
        return max(dx, dy) if min(dx, dy) == 0 else (dx * dx + dy * dy) ** 0.5


@dataclass(frozen=True)
class Shape:
    layer: str  # a Magic paint type
    rect: Rect
    net: str = None

    def moved(self, dx, dy):
        return Shape(self.layer, self.rect.moved(dx, dy), self.net)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = False
