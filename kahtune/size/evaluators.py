import dataclasses

from kahtune.size.stages import ROWS


class ScreenOnly:
    """The screen as the top stage: every evaluation counts, and none runs ngspice."""

    rows = ROWS

    def __init__(self, space, screen):
        self.space, self.screen = space, screen

    def describe(self):
        return {"stage": "screen", "screen": self.screen.describe(), "space": list(self.space.names)}

    def area(self, vector):
        return self.space.area(vector)

    def evaluate(self, vector, folder):
        return self.screen.evaluate(self.space.table(vector))


class ScreenThenSchematic:
    """The screen, then the schematic stage for what passes it; only the schematic runs count."""

    rows = ROWS

    def __init__(self, space, screen, schematic):
        if tuple(schematic.rows) != ROWS:
            raise ValueError("the screen and the schematic stage must judge the same rows in the same order")
        self.space, self.screen, self.schematic = space, screen, schematic

    def describe(self):
        return {"stage": "schematic", "screen": self.screen.describe(), "schematic": self.schematic.describe(),
                "space": list(self.space.names)}

    def area(self, vector):
        return self.space.area(vector)

    def evaluate(self, vector, folder):
        table = self.space.table(vector)
        first = self.screen.evaluate(table)
        if not first.passed:
            return dataclasses.replace(first, counted=False)
        return self.schematic.evaluate(table, folder)
