import os
from dataclasses import dataclass
from pathlib import Path

from fimra import kit


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ", "mos_tt", "res_typ", "cap_typ", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C"),
        Corner("slow", "mos_ss", "res_wcs", "cap_wcs", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"),
        Corner("fast", "mos_ff", "res_bcs", "cap_bcs", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C"),
    )
}


@dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float
    temp: float
    header: Path


def models_folder():
    folder = kit.path("libs.tech", "ngspice", "models")
    if not folder.is_dir():
        raise kit.KitError(f"no ngspice models in {folder}")
    return folder


def header_text(corner):
    models = models_folder()
    return "\n".join([
        f"* {corner.name}",
        f".lib {models / 'cornerMOSlv.lib'} {corner.mos}",
        f".lib {models / 'cornerRES.lib'} {corner.res}",
        f".lib {models / 'cornerCAP.lib'} {corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def condition(folder, name="typ"):
    """The condition to simulate: signoff's when run under it, else one of the project's corners."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        path = Path(header)
        if not path.is_file():
            raise FileNotFoundError(f"SIGNOFF_HEADER names a missing file: {path}")
        return Condition(
            os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]),
            path.resolve(),
        )

    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    corner = CORNERS[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner.name}.spice"
    path.write_text(header_text(corner))
    return Condition(corner.name, corner.vdd, corner.temp, path.resolve())
