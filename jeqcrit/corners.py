import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/jeqcrit.limits.toml")
KITS = {"sky130hd": ("sky130A", "sky130_fd_sc_hd")}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit: str

    @property
    def pdk(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CornerError("PDK_ROOT is not set, so the kit's models can't be found")
        return Path(root) / KITS[self.kit][0]

    @property
    def models(self):
        return self.pdk / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def kit_liberty(self):
        library = KITS[self.kit][1]
        return self.pdk / "libs.ref" / library / "lib" / f"{library}__{self.name}.lib"


def load(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"corner file {path} can't be read: {error}") from error
    kit = data.get("kit")
    if kit not in KITS:
        raise CornerError(f"kit {kit!r} is not one that jeqcrit characterises ({', '.join(KITS)})")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), kit)
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete or garbled: {error}") \
                from error
        check(corner)
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def check(corner):
    """The corner's name must spell its own process, temperature and voltage."""
    try:
        process, temp, volts = corner.name.split("_")
        temp_value = float(temp.rstrip("C").replace("n", "-"))
        vdd_value = float(volts.replace("v", "."))
    except ValueError as error:
        raise CornerError(f"corner name {corner.name!r} is not PROCESS_TEMPC_VvDD") from error
    if process != corner.process or abs(temp_value - corner.temp) > 1e-9 \
            or abs(vdd_value - corner.vdd) > 1e-9:
        raise CornerError(
            f"corner {corner.name} says {process}, {temp_value} C, {vdd_value} V but holds "
            f"{corner.process}, {corner.temp} C, {corner.vdd} V")


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]
