import re
import shlex
import subprocess

from nipsizer import NipsizerError
from studies import common

NAME = "review_margins"
FIGURE = re.compile(r"^(row \w+|\w+ \S+.*: \w+=)")
FAILED = re.compile(r"not measured|exited with|gave no value")
CONFIG = "studies/review_margins/currents.toml"

# name of the run, and the signoff sim arguments after the configuration
RUNS = (
    ("cur_all", f"{CONFIG} currents --schematic --samples 0"),
    ("cur_mc_ss_cold", f"{CONFIG} currents --schematic --corner ss_cold --samples 40"),
    ("cur_mc_ss_low_rc_cold", f"{CONFIG} currents --schematic --corner ss_low_rc_cold --samples 40"),
    ("cur_mc_ff_hot_low_vdd", f"{CONFIG} currents --schematic --corner ff_hot_low_vdd --samples 40"),
    ("cur_temp_ss", f"{CONFIG} currents --schematic --corner ss_cold --samples 0 --at temp=-40,-30,-25,-15,-10"),
    ("op_mc300_ss_cold", "signoff/tia.toml op --schematic --corner ss_cold --samples 300"),
    ("op_ext_temp", "signoff/tia.toml op --corner ss_cold --at temp=-40,-15"),
    ("stb_mc_ext", f"{CONFIG} stb --corner ff_hot"),
    ("op_idd_mc", f"{CONFIG} op --schematic --corner ff_cold,ff_hot"),
    ("startup_bias", f"{CONFIG} startup_late --schematic --corner tt,ss_cold,ff_hot --samples 0 --at bias_delay=0,5u,15u"),
    ("startup_vref", f"{CONFIG} startup_late --schematic --corner tt,ss_cold,ff_hot --samples 0 --at vref_delay=5u"),
    ("startup_mc", f"{CONFIG} startup_late --schematic --corner ss_cold,ff_hot --samples 20"),
    ("stb_crossings", f"{CONFIG} stb_crossings --schematic --samples 0"),
)


def main():
    folder = common.fresh_folder(NAME)
    lines = []
    for name, arguments in RUNS:
        command = ["signoff", "sim", *shlex.split(arguments), "-j", str(common.WORKERS), "--out", str(folder / name)]
        done = subprocess.run(command, cwd=common.ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        (folder / f"{name}.log").write_text(done.stdout)
        # signoff sim exits with 1 when a row is missed; its figures and rows are kept
        printed = [line for line in done.stdout.splitlines() if line.strip() and not line.startswith("Not a sign-off")]
        if done.returncode not in (0, 1) or not any(FIGURE.match(line) for line in printed):
            raise NipsizerError(f"signoff sim {arguments} exited with {done.returncode} and printed no figure")
        failed = [line for line in printed if FAILED.search(line)]
        if failed:
            raise NipsizerError(f"signoff sim {arguments}: {failed[0]}")
        lines += [f"{name}: signoff sim {arguments}", *printed, ""]
    common.write_results(NAME, [], lines)


if __name__ == "__main__":
    common.run(NAME, main)
