from dataclasses import asdict, dataclass, field


@dataclass(frozen=True)
class Reading:
    row: str
    corner: str
    at: str
    value: float
    low: float | None
    high: float | None

    @property
    def violation(self):
        """How far the value lies outside its limits, over the limit's size; 0 or less when met."""
        sides = []
        if self.low is not None:
            sides.append((self.low - self.value) / abs(self.low))
        if self.high is not None:
            sides.append((self.value - self.high) / abs(self.high))
        if not sides:
            raise ValueError(f"{self.row} at {self.corner} has no limit")
        return max(sides)


@dataclass(frozen=True)
class Outcome:
    stage: str
    passed: bool
    constraints: tuple
    counted: bool = True
    note: str = ""
    readings: tuple = field(default_factory=tuple)

    def record(self):
        return {"stage": self.stage, "passed": self.passed, "constraints": list(self.constraints),
                "counted": self.counted, "note": self.note, "readings": [asdict(one) for one in self.readings]}

    @classmethod
    def from_record(cls, record):
        return cls(record["stage"], record["passed"], tuple(record["constraints"]), record["counted"],
                   record["note"], tuple(Reading(**one) for one in record["readings"]))


def constraints(readings, rows, unmeasured=None):
    """The worst violation of each row, in the order of rows.

    A row with no reading fails unless unmeasured is given: a stage that stopped at its first failing bench
    fills the rows it never reached with that value."""
    worst = {}
    for reading in readings:
        if reading.row not in worst or reading.violation > worst[reading.row]:
            worst[reading.row] = reading.violation
    lost = [row for row in rows if row not in worst]
    if lost and unmeasured is not None:
        worst |= {row: unmeasured for row in lost}
    elif lost:
        raise ValueError(f"no reading of {', '.join(lost)}")
    return tuple(worst[row] for row in rows)


def first_failure(readings):
    """The reading that misses its limit by the largest share, the earlier one on a tie, as a note."""
    worst = None
    for reading in readings:
        if reading.violation > 0 and (worst is None or reading.violation > worst.violation):
            worst = reading
    if worst is None:
        return ""
    limit = f"at least {worst.low:g}" if worst.low is not None and worst.value < worst.low else f"at most {worst.high:g}"
    return f"{worst.row} {worst.value:.5g} at {f'{worst.corner} {worst.at}'.strip()} ({limit})"
