from pathlib import Path

from nipsizer import NipsizerError, design as design_module, files, kit, spec

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "nipsizer/layout/tia.py"
TILE_SCRIPT = "nipsizer/layout/tile.py"
LIMITS = ROOT / "signoff/tia.limits.toml"


def draw(design, output, limits=LIMITS):
    """Run the layout script on a design point; the finished process, for its output and exit code."""
    # klayout runs in the repository, so the caller's relative paths are made absolute first
    paths = {"design": design, "output": output, "limits": limits}
    return kit.klayout(SCRIPT, {name: Path(path).resolve() for name, path in paths.items()}, ROOT)


def main(design, output, limits=LIMITS):
    design_module.load(design)
    spec.load(limits).bound("width", "max")
    files.check_target(output)
    done = draw(design, output, limits)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise NipsizerError(f"{design}: the layout script failed with exit {done.returncode}")


def tile(cell, output, limits=LIMITS, name="tia_tile2"):
    """Run the tile script on a drawn cell; the finished process."""
    paths = {"cell": cell, "output": output, "limits": limits}
    variables = {key: Path(path).resolve() for key, path in paths.items()}
    return kit.klayout(TILE_SCRIPT, {**variables, "name": name}, ROOT)


def tile_main(cell, output, limits=LIMITS):
    Path(cell).open("rb").close()
    spec.load(limits).bound("width", "max")
    files.check_target(output)
    done = tile(cell, output, limits)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise NipsizerError(f"{cell}: the tile script failed with exit {done.returncode}")
