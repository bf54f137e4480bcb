import os

from nipsizer import NipsizerError
from studies import common

NAME = "mismatch_before_cascode"


def run_root(folder, netlists):
    """A project root for signoff that holds the earlier point's cells and the project's own benches and limits."""
    root = folder / "root"
    (root / "cells").mkdir(parents=True)
    (root / "signoff").mkdir()
    for name, text in netlists.items():
        (root / "cells" / name).write_text(text)
    os.symlink(common.ROOT / "benches", root / "benches")
    os.symlink(common.ROOT / "signoff/tia.limits.toml", root / "signoff/tia.limits.toml")
    os.symlink(common.ROOT / "studies" / NAME / "signoff.toml", root / "signoff/study.toml")
    return root


def least_device(out, corner, sample):
    """Device that sat_margin.py named for the smallest margin of one sample."""
    log = out / "spec/op" / f"{corner}_sample_{sample}" / "post.log"
    try:
        words = log.read_text().split("smallest margin in", 1)[1].split()
    except (FileNotFoundError, IndexError):
        raise NipsizerError(f"{log}: names no device") from None
    # n.xdut.xm9.nsg13_lv_n, or n.xdut.xpair.xm6.nsg13_lv_n inside the pair
    return words[0].split(".")[-2]


def main():
    folder = common.fresh_folder(NAME)
    here = common.ROOT / "studies" / NAME
    netlists = common.earlier_netlists(here / "design.json", here / "tia.spice", f"make study-{NAME}")
    root = run_root(folder, netlists)

    table = [("corner", "zt_error_nominal_pct", "zt_error_least_pct", "zt_error_greatest_pct",
              "rin_greatest_ohm", "sat_margin_least_mv", "least_in")]
    summary = {"zt": [], "rin": [], "sat": []}
    for corner in common.SIGNOFF_CORNERS:
        out = folder / corner
        values = common.mismatch("signoff/study.toml", root, ["op", "ac"], corner, out)
        nominal = common.printed(out / "spec/ac" / corner / "run.log", ["zt_error_pct"])["zt_error_pct"]
        zt = common.samples(values, "zt_match")
        rin = common.samples(values, "rin_mismatch")
        sat = common.samples(values, "saturation_mismatch")
        weakest = min(sat, key=sat.get)
        device = least_device(out, corner, weakest)
        table.append((corner, f"{nominal:.2f}", f"{min(zt.values()):.2f}", f"{max(zt.values()):.2f}",
                      f"{max(rin.values()):.1f}", f"{sat[weakest]:.1f}", f"{device} sample {weakest}"))
        summary["zt"] += [(value, corner) for value in (nominal, *zt.values())]
        summary["rin"] += [(value, corner) for value in rin.values()]
        summary["sat"].append((sat[weakest], corner, device))

    low, high = min(summary["zt"]), max(summary["zt"])
    rin, sat = max(summary["rin"]), min(summary["sat"])
    common.write_results(NAME, [table], [
        f"zt_error_pct from {low[0]:.2f} % ({low[1]}) to {high[0]:.2f} % ({high[1]}), nominal devices included",
        f"rin at most {rin[0]:.1f} Ohm ({rin[1]})",
        f"saturation margin at least {sat[0]:.1f} mV ({sat[2]} at {sat[1]}), diode-connected devices skipped",
    ])


if __name__ == "__main__":
    common.run(NAME, main)
