import functools
import hashlib
import os
import subprocess
import tempfile
from pathlib import Path

from nipsizer import NipsizerError

KITS = ("ihp-sg13g2",)
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh"}
CAPACITORS = {"cmim": "cap_cmim"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

FINGER_MIN_UM = 0.3
FINGER_MAX_UM = 10.0
FINGER_STEP_UM = 0.01

# gds layer and datatype of the drawing and label layers in use
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1_label": (8, 25), "metal2_label": (10, 25),
}
KLAYOUT_TIMEOUT_S = 600

# NW.b of the kit's layout rules, between two n-wells on one net
NWELL_SPACE_UM = 0.62


def tiled_width(pitch):
    """The widest cell that tiles at a pitch with its n-well out to both edges."""
    return round(pitch - NWELL_SPACE_UM, 3)


def check_kit(name):
    if name not in KITS:
        raise NipsizerError(f"kit {name!r} is not supported; nipsizer knows {', '.join(KITS)}")
    return name


def root():
    value = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(value, "ihp-sg13g2")
    if not path.is_dir():
        raise NipsizerError(f"no ihp-sg13g2 kit under PDK_ROOT={value}")
    return path


def models_folder():
    return root() / "libs.tech/ngspice/models"


def models_digest():
    """sha256 over the names and contents of the kit's ngspice model and OSDI files."""
    return _digest(models_folder().parent)


@functools.cache
def _digest(folder):
    digest = hashlib.sha256()
    for part in ("models", "osdi"):
        paths = sorted(path for path in (folder / part).rglob("*") if path.is_file())
        if not paths:
            raise NipsizerError(f"{folder / part}: no model files")
        for path in paths:
            content = path.read_bytes()
            name = path.relative_to(folder).as_posix().encode()
            digest.update(b"%d %s %d\n" % (len(name), name, len(content)))
            digest.update(content)
    return digest.hexdigest()


def spiceinit():
    return root() / "libs.tech/ngspice/.spiceinit"


def klayout_path():
    return root() / "libs.tech/klayout"


def klayout(script, variables, cwd):
    """Run a KLayout Python script in batch mode with the kit's PCells; -rd gives it its variables."""
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    # the kit's PCell library writes and deletes fixed file names in the temporary folder, so runs at the same
    # time (the search's workers) each get a folder of their own
    with tempfile.TemporaryDirectory(prefix="nipsizer-klayout-") as scratch:
        environment = dict(os.environ, PDK_ROOT=str(root().parent), KLAYOUT_PATH=str(klayout_path()),
                           PYTHONPATH=str(cwd), TMPDIR=scratch)
        try:
            # klayout keeps python's ignored SIGXFSZ, so a file-size limit fails its write instead of killing it
            return subprocess.run(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, timeout=KLAYOUT_TIMEOUT_S,
                                  restore_signals=False)
        except FileNotFoundError:
            raise NipsizerError("klayout is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise NipsizerError(f"{script}: klayout did not finish within {KLAYOUT_TIMEOUT_S} s") from None
