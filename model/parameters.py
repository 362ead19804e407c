"""Block parameters of the model"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

SIDES = ("p", "n")

# measured at each held level of the block runs
PER_LEVEL = ("level_v", "pedestal_v", "coupling", "cross_coupling", "ron_ohm", "share", "c_total_f",
             "ramp_rising_v", "ramp_falling_v")


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


@dataclass
class BlockParameters:
    """What the block decks measured at one corner."""

    corner: str
    vdd: float
    temp: float
    sides: dict          # side -> {name in PER_LEVEL -> list over levels}
    r_group6_ohm: float  # DAC driver stand-in of the 32-unit group
    leak_held_v: list
    leak_input_v: list
    leak_a: dict         # side -> rows over held level, columns over input
    noise_uv: float      # integrated .noise of one tracking side, an estimate
    c_buffer_ff: float = math.nan   # the buffer's input in its worse state, from an AC run
    c_hold_on_ff: float = math.nan  # held node in hold with the buffer on, from an AC run

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} holds no parameter table")
        try:
            parameters = cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from None
        parameters.check(str(path))
        return parameters

    def check(self, source="parameters"):
        """Refuse a table with a missing, short or non-numeric entry."""
        def number(value, name, positive=False):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{source}: {name} is not a number ({value!r})")
            if positive and value <= 0:
                raise ParameterError(f"{source}: {name} must be positive ({value})")

        number(self.vdd, "vdd", positive=True)
        number(self.temp, "temp")
        number(self.r_group6_ohm, "r_group6_ohm", positive=True)
        number(self.noise_uv, "noise_uv", positive=True)
        if set(self.sides) != set(SIDES):
            raise ParameterError(f"{source}: sides are {sorted(self.sides)}, not p and n")
        for side in SIDES:
            table = self.sides[side]
            missing = [name for name in PER_LEVEL if name not in table]
            if missing:
                raise ParameterError(f"{source}: side {side} has no {', '.join(missing)}")
            count = len(table["level_v"])
            if count < 5:
                raise ParameterError(f"{source}: side {side} has {count} levels, fewer than 5")
            for name in PER_LEVEL:
                values = table[name]
                if not isinstance(values, list) or len(values) != count:
                    raise ParameterError(f"{source}: side {side} {name} does not hold {count} values")
                for value in values:
                    number(value, f"side {side} {name}", positive=name in ("ron_ohm", "c_total_f"))
        rows, columns = len(self.leak_held_v), len(self.leak_input_v)
        for side in SIDES:
            grid = self.leak_a.get(side) if isinstance(self.leak_a, dict) else None
            if not isinstance(grid, list) or len(grid) != rows or any(len(row) != columns for row in grid):
                raise ParameterError(f"{source}: leakage of side {side} is not a {rows} x {columns} grid")
            for row in grid:
                for value in row:
                    number(value, f"leakage of side {side}")
