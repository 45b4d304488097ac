import os
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# gds layer and datatype of every layer the project draws
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "rppd": "rppd",
}

# drawing grid of the kit, in nm
GRID_NM = 5


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def ngspice_models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    def model_lib(self, device: str) -> Path:
        names = {"nmos": "cornerMOSlv.lib", "pmos": "cornerMOSlv.lib", "rppd": "cornerRES.lib"}
        if device not in names:
            raise KitError(f"unknown device kind {device!r}")
        return self.ngspice_models / names[device]

    def environment(self) -> dict:
        # the kit's .spiceinit reads PDK_ROOT and PDK; the machine's PDK may name another kit
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.name
        return env


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a folder")
    return root


def load(name: str = DEFAULT_KIT) -> Kit:
    root = pdk_root()
    path = root / name
    if not name or not path.is_dir():
        present = sorted(p.name for p in root.iterdir() if p.is_dir())
        raise KitError(f"kit {name!r} is not under {root}; present: {', '.join(present)}")
    if name != DEFAULT_KIT:
        raise KitError(f"kit {name!r} is present but gotbias supports only {DEFAULT_KIT}")
    return Kit(name=name, root=path)


def layer(name: str) -> tuple:
    if name not in LAYERS:
        raise KitError(f"unknown layer {name!r}")
    return LAYERS[name]
