"""Where the kit's ngspice models are, for the project's own sizing runs."""

import os
from pathlib import Path


def root():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"kit not found at {path}: set PDK_ROOT")
    return path


def models():
    return root() / "libs.tech/ngspice/models"


def model_lines(process="tt"):
    folder = models()
    return "\n".join([f".lib {folder}/cornerMOShv.lib mos_{process}",
                      f".lib {folder}/cornerMOSlv.lib mos_{process}",
                      f".lib {folder}/cornerRES.lib res_typ",
                      f".lib {folder}/cornerCAP.lib cap_typ"])


def write_spiceinit(folder):
    osdi = sorted((root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.pop("SPICE_USERINIT_DIR", None)
    return env
