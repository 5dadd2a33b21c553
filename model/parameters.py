import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block-simulation results that set the model at one corner and temperature (SI units)."""

    temp: float
    i0: float
    gm1: float
    vos_systematic: float
    stage2_level: float
    noise_rms: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")
        # a swapped current or input sign shows up here rather than as a negative step
        for name in ("i0", "gm1", "stage2_level"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.noise_rms < 0:
            raise ModelError(f"noise_rms must not be negative, not {self.noise_rms!r}")

    @property
    def step(self):
        return 2 * self.i0 / self.gm1


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def read_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of parameters")
    names = {field.name for field in fields(Parameters)}
    if set(data) != names:
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        raise ModelError(f"{path}: missing {missing}, unknown {unknown}")
    return Parameters(**data)
