"""Built cell record"""


class BuiltCell:
    """A built cell's layout, its size in nm and the places its parts were put."""

    def __init__(self, layout, cell, width, height, places):
        self.layout = layout
        self.cell = cell
        self.width = width
        self.height = height
        self.places = places

    @property
    def area_um2(self):
        return self.width * self.height / 1e6
