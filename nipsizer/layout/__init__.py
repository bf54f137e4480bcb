import re
from pathlib import Path

from nipsizer import NipsizerError, design as design_module, files, kit, spec

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "nipsizer/layout/tia.py"
TILE_SCRIPT = "nipsizer/layout/tile.py"
LIMITS = ROOT / "signoff/tia.limits.toml"

ERROR_LINE = re.compile(r"ERROR: (?:[\w.]+(?:Error|Exception): )?(.*)")
OS_ERROR = re.compile(r"\[Errno \d+\] (.+): '(.+)'")


def draw(design, output, limits=LIMITS):
    """Run the layout script on a design point; the finished process, for its output and exit code."""
    # klayout runs in the repository, so the caller's relative paths are made absolute first
    paths = {"design": design, "output": output, "limits": limits}
    return kit.klayout(SCRIPT, {name: Path(path).resolve() for name, path in paths.items()}, ROOT)


def main(design, output, limits=LIMITS):
    design_module.load(design)
    spec.load(limits).bound("width", "max")
    files.check_target(output)
    finish(draw(design, output, limits), f"{design}: the layout script failed")


def tile(cell, output, limits=LIMITS, name="tia_tile2"):
    """Run the tile script on a drawn cell; the finished process."""
    paths = {"cell": cell, "output": output, "limits": limits}
    variables = {key: Path(path).resolve() for key, path in paths.items()}
    return kit.klayout(TILE_SCRIPT, {**variables, "name": name}, ROOT)


def tile_main(cell, output, limits=LIMITS):
    Path(cell).open("rb").close()
    spec.load(limits).bound("width", "max")
    files.check_target(output)
    finish(tile(cell, output, limits), f"{cell}: the tile script failed")


def finish(done, failure):
    """Prints the script's output and refuses a failed run with the script's reason.

    klayout prints an uncaught exception on stdout as "ERROR: Type: message" with a backtrace after it, so the output
    is cut before it and the last such line gives the reason.
    """
    lines = done.stdout.splitlines()
    errors = [index for index, line in enumerate(lines) if ERROR_LINE.match(line)]
    if done.returncode == 0 or not errors:
        print(done.stdout, end="")
        if done.returncode != 0:
            raise NipsizerError(f"{failure} with exit {done.returncode}")
        return

    print("".join(f"{line}\n" for line in lines[:errors[0]]), end="")
    reason = ERROR_LINE.match(lines[errors[-1]]).group(1)
    named = OS_ERROR.fullmatch(reason)
    if named:
        text, path = named.groups()
        raise NipsizerError(f"{path}: {text[:1].lower()}{text[1:]}")
    raise NipsizerError(f"{failure}: {reason}")
