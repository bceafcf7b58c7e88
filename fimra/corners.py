import os
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError, kit, wirecorners


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float
    liberty: str

    @property
    def wire(self):
        """The wire's RES and CAP corners at this corner's temperature."""
        return wirecorners.WireCorner(self.res.removeprefix("res_"), self.cap.removeprefix("cap_"), self.temp)


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ", "mos_tt", "res_typ", "cap_typ", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C"),
        Corner("slow", "mos_ss", "res_wcs", "cap_wcs", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"),
        Corner("fast", "mos_ff", "res_bcs", "cap_bcs", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C"),
    )
}


class CornerError(FimraError, KeyError):
    def __str__(self):
        return str(self.args[0]) if self.args else ""


@dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float
    temp: float
    header: Path
    wire: wirecorners.WireCorner = wirecorners.TYPICAL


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
        values = {}
        for key in ("CORNER", "VDD", "TEMP", "RES", "CAP"):
            value = os.environ.get(f"SIGNOFF_{key}")
            if not value:
                raise CornerError(f"SIGNOFF_HEADER is set and SIGNOFF_{key} is not")
            values[key] = value
        try:
            vdd, temp = float(values["VDD"]), float(values["TEMP"])
            wire = wirecorners.WireCorner(values["RES"], values["CAP"], temp)
        except (ValueError, wirecorners.WireCornerError) as error:
            raise CornerError(f"signoff's corner {values['CORNER']}: {error}") from None
        return Condition(values["CORNER"], vdd, temp, path.resolve(), wire)

    corner = corner_named(name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner.name}.spice"
    path.write_text(header_text(corner))
    return Condition(corner.name, corner.vdd, corner.temp, path.resolve(), corner.wire)


def corner_named(name):
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]
