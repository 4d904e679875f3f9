"""The process kit under $PDK_ROOT."""

import os
from pathlib import Path

KIT = "sky130A"


class KitError(RuntimeError):
    pass


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    kit = Path(value) / os.environ.get("PDK", KIT)
    if not (kit / "libs.tech").is_dir():
        raise KitError(f"no process kit at {kit}: PDK_ROOT={value} holds no {kit.name}/libs.tech")
    return kit


def hd_gds():
    path = root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    if not path.is_file():
        raise KitError(f"{path}: the kit has no sky130_fd_sc_hd GDS")
    return path
