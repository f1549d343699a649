import hashlib
import json
import os
import signal
import time
import tomllib
from pathlib import Path

from kahtune.size.outcome import Outcome, Reading, constraints

CASE = Path(__file__).parent / "cases" / "size_synthetic.toml"
ROWS = ("drive", "gap", "aspect")


def load(path=CASE):
    return tomllib.loads(Path(path).read_text())


class Space:
    def __init__(self, path=CASE):
        self.dimensions = load(path)["dimensions"]
        self.names = tuple(self.dimensions)

    def decode(self, unit):
        vector = {}
        for name, coordinate in zip(self.names, unit, strict=True):
            low, high, step = self.dimensions[name]
            count = round((high - low) / step) + 1
            index = min(int(coordinate * count), count - 1)
            value = low + index * step
            vector[name] = int(value) if isinstance(step, int) else round(value, 6)
        return vector

    def key(self, vector):
        return tuple(vector[name] for name in self.names)

    def grid(self):
        """Every vector of the space."""
        vectors = [{}]
        for name in self.names:
            low, high, step = self.dimensions[name]
            count = round((high - low) / step) + 1
            values = [int(low + index * step) if isinstance(step, int) else round(low + index * step, 6)
                      for index in range(count)]
            vectors = [{**vector, name: value} for vector in vectors for value in values]
        return vectors


class Evaluator:
    rows = ROWS

    def __init__(self, path=CASE, pause=0.0):
        self.path = str(path)
        self.pause = pause
        table = load(path)
        self.limits = table["limits"]
        self.margin = table["screen"]["margin"]
        self.digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()

    def describe(self):
        return {"stage": "synthetic", "fixture": "none", "limits": self.digest}

    def area(self, vector):
        return (vector["width"] + vector["spacing"]) * (vector["length"] + vector["spacing"])

    def readings(self, vector):
        width, length = vector["width"], vector["length"]
        return (Reading("drive", "tt_27", "", width * length, self.limits["drive"], None),
                Reading("gap", "tt_27", "", vector["spacing"] * vector["fingers"], self.limits["gap"], None),
                Reading("aspect", "tt_27", "", max(width / length, length / width), None, self.limits["aspect"]))

    def evaluate(self, vector, folder):
        folder = Path(folder)
        (folder / "vector.json").write_text(json.dumps(vector))
        time.sleep(self.pause)
        readings = self.readings(vector)
        worst = constraints(readings, self.rows)
        if max(worst) > self.margin:
            return Outcome("screen", False, worst, counted=False, note="stopped at the screen", readings=readings)
        passed = max(worst) <= 0
        return Outcome("synthetic", passed, worst, note="" if passed else "a row missed", readings=readings)


class DyingEvaluator(Evaluator):
    """Kills the driver that owns its pool on reaching the trial at position `victim`, as a crashed machine
    would; the position is the name of the trial's run folder."""

    def __init__(self, victim, path=CASE):
        super().__init__(path)
        self.victim = victim

    def evaluate(self, vector, folder):
        if Path(folder).name == f"{self.victim:04d}":
            os.kill(os.getppid(), signal.SIGKILL)
        return super().evaluate(vector, folder)


class FailingEvaluator(Evaluator):
    """Raises on the trial at position `victim`."""

    def __init__(self, victim, path=CASE):
        super().__init__(path)
        self.victim = victim

    def evaluate(self, vector, folder):
        if Path(folder).name == f"{self.victim:04d}":
            raise RuntimeError(f"the synthetic evaluator refuses position {self.victim}")
        return super().evaluate(vector, folder)
