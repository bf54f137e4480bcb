import subprocess

from nipsizer import NipsizerError
from studies import common

NAME = "large_signal"
LIMITS_DB = (-1, 1)


def main():
    folder = common.fresh_folder(NAME)
    out = folder / "run"
    command = ["signoff", "sim", common.CONFIG, "tran", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=common.ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise NipsizerError(f"signoff sim tran exited with {done.returncode}: {done.stdout.strip().splitlines()[-1:]}")

    found = {where: value for row, where, value in common.read_values(out / "spec/values.csv") if row == "large_signal"}
    corners = list(common.corners())
    least, greatest, inside = judge(found, corners)

    table = [("corner", "zt_10ua_db")]
    table += [(name, f"{found[name]:.2f}") for name in corners]
    common.write_results(NAME, [table], [
        f"zt_10ua_db from {found[least]:.2f} dB ({least}) to {found[greatest]:.2f} dB ({greatest}), extracted netlist",
        f"within {LIMITS_DB[0]} to {LIMITS_DB[1]} dB at every corner: {'yes' if inside else 'no'}",
    ])


def judge(found, corners):
    """Corners of the least and greatest value, and whether every value lies within the row's bounds."""
    missing = [name for name in corners if name not in found]
    if missing:
        raise NipsizerError(f"no large_signal value at {', '.join(missing)}")
    least = min(corners, key=found.get)
    greatest = max(corners, key=found.get)
    inside = all(LIMITS_DB[0] <= found[name] <= LIMITS_DB[1] for name in corners)
    return least, greatest, inside


if __name__ == "__main__":
    common.run(NAME, main)
