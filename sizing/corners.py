import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# The sizing runs at these three corners of the locked limits, in this order.
CORNER_NAMES = ("tt", "slow_cold", "fast_hot")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    params: dict = field(default_factory=dict, compare=False, hash=False)


def read_corners(path, names=CORNER_NAMES):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no limits file {path}")
    with path.open("rb") as handle:
        limits = tomllib.load(handle)
    found = {}
    for entry in limits.get("corner", []):
        try:
            found[entry["name"]] = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "typical"),
                cap=entry.get("cap", "typical"),
                params=dict(entry.get("params", {})),
            )
        except KeyError as missing:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks {missing}") from None
    absent = [name for name in names if name not in found]
    if absent:
        raise ValueError(f"{path}: no corner {', '.join(absent)}")
    return {name: found[name] for name in names}
