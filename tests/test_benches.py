import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, needs_ngspice
from nipsizer import NipsizerError, bench, spec
from nipsizer.cli import bench_params

LIMITS = spec.load(ROOT / "signoff/tia.limits.toml")
TT = spec.corner(LIMITS, "tt")


def simulate(deck, standin, folder, given=(), wanted=()):
    """Figures of a deck at tt on a stand-in tia and the stand-in bias file of tests/cases."""
    netlists = {"tia.spice": (CASES / f"standin_{standin}.spice").read_text(),
                "tia_bias.spice": (CASES / "standin_bias.spice").read_text()}
    params = bench_params(LIMITS, deck.stem, list(given))
    return bench.simulate(deck, TT, folder, "tia", netlists, params, list(wanted))


def committed(name):
    return ROOT / "benches" / f"{name}.sp"


@needs_ngspice
def test_op_current_and_level(tmp_path):
    values = simulate(committed("op"), "op", tmp_path, wanted=["idd_ua", "out_minus_in_mv"])

    # 1.2 V across 40 kOhm, plus the 4 uA reference that iref draws from vdd
    assert values["idd_ua"] == pytest.approx(34.0, abs=1e-3)

    # out at 0.7 vdd = 840 mV, in held at vref = 300 mV
    assert values["out_minus_in_mv"] == pytest.approx(540.0, abs=1e-3)


@needs_ngspice
def test_sat_margin_of_op_log(tmp_path):
    simulate(committed("op"), "op", tmp_path / "op", wanted=["idd_ua"])
    done = subprocess.run([sys.executable, str(ROOT / "benches/sat_margin.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "op")), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = re.findall(r"^sat_margin_mv = (\S+)$", done.stdout, re.MULTILINE)
    assert len(printed) == 1, done.stdout

    names = ["vds_n", "vdss_n", "vds_p", "vdss_p", "vds_swap", "vdss_swap", "vd_minus_vs_swap"]
    probes = simulate(CASES / "standin_op_probes.sp", "op", tmp_path / "probes", wanted=names)

    # vds fixed by the sources, 0.5 V on xmn and xmp and 1.2 V - 0.95 V on xmswap
    assert [probes["vds_n"], probes["vds_p"], probes["vds_swap"]] == pytest.approx([0.5, 0.5, 0.25], abs=1e-9)

    # xmswap has its drain 0.25 V above its source, and psp swaps them itself, so even
    # this pmos reads a positive vds in the probe and in the table
    assert probes["vd_minus_vs_swap"] == pytest.approx(0.25, abs=1e-9)
    table = re.findall(r"^ +vds((?: +\S+)+)$", (tmp_path / "op/run.log").read_text(), re.MULTILINE)
    assert sorted(float(value) for row in table for value in row.split()) == pytest.approx([0.25, 0.5, 0.5], abs=1e-6)

    # xmswap, with 0.25 V against a vdsat of about 0.15 V, sets the margin
    margins = {name: probes[f"vds_{name}"] - probes[f"vdss_{name}"] for name in ("n", "p", "swap")}
    assert min(margins, key=margins.get) == "swap"
    assert float(printed[0]) == pytest.approx(margins["swap"] * 1e3, abs=0.01)
    assert "xmswap" in done.stderr


@needs_ngspice
def test_mc_output_level(tmp_path):
    values = simulate(committed("mc"), "op", tmp_path, wanted=["vout_mv"])

    # out at 0.7 vdd
    assert values["vout_mv"] == pytest.approx(840.0, abs=1e-3)


@needs_ngspice
def test_ac_input_and_transimpedance(tmp_path):
    names = ["rin_max_ohm", "zt_kohm", "zt_flat_db", "zt_error_pct"]
    values = simulate(committed("ac"), "impedance", tmp_path, wanted=names)

    # the tank resonates at 100 kHz, a point of the dec 50 sweep, and leaves rseries + rtank = 65 Ohm;
    # elsewhere |Z| is lower
    assert values["rin_max_ohm"] == pytest.approx(65.0, rel=1e-3)

    # 33 kOhm less the share lost in the 100 kOhm source, 33k * 100k / (100k + 20) = 32.9934 kOhm
    zt_kohm = 33 * 100e3 / (100e3 + 20)
    assert values["zt_kohm"] == pytest.approx(zt_kohm, rel=1e-4)

    # against the 32 kOhm of the stand-in tia_rref
    assert values["zt_error_pct"] == pytest.approx((zt_kohm / 32 - 1) * 100, abs=0.005)

    # pole of 10 kOhm and 7.9 pF + cload at 1 MHz, -10 log10(1 + (2 pi 1 MHz 80 ns)^2)
    assert values["zt_flat_db"] == pytest.approx(-10 * math.log10(1 + (2 * math.pi * 1e6 * 80e-9) ** 2), abs=0.005)


# T = gm1 r1 gm2 r2' / ((1 + s r1 (c1 + cload)) (1 + s r2' (c2 + cin))) with r2' = r2 || rsense || rsrc,
# |T(ugf)| = 1 and pm = 180 - atan(ugf / 15.92 kHz) - atan(ugf / f2), f2 = 1 / (2 pi r2' 1 pF)
LOOP = {
    "1k": (109.658, 0.0445141),
    "100k": (58.096, 2.01661),
    "10meg": (32.760, 2.53299),
}


@needs_ngspice
@pytest.mark.parametrize("rsrc", list(LOOP))
def test_stb_two_pole_loop(rsrc, tmp_path):
    values = simulate(committed("stb"), "loop", tmp_path, [f"rsrc={rsrc}"], ["pm_deg", "ugf_mhz"])
    pm_deg, ugf_mhz = LOOP[rsrc]
    assert values["pm_deg"] == pytest.approx(pm_deg, abs=0.05)
    assert values["ugf_mhz"] == pytest.approx(ugf_mhz, rel=1e-3)


@needs_ngspice
def test_stb_without_crossing_fails(tmp_path):
    # a 100 Ohm source leaves a loop gain of 0.3 at 1 kHz, so the deck prints no margin
    with pytest.raises(NipsizerError, match="pm_deg was not printed"):
        simulate(committed("stb"), "loop", tmp_path, ["rsrc=100"], ["pm_deg", "ugf_mhz"])


@needs_ngspice
def test_noise_of_input_resistor(tmp_path):
    values = simulate(committed("noise"), "noise", tmp_path, wanted=["in_rms_na"])

    # 4kT (1/25k + 1/100k) at 300.15 K over 1 kHz to 1 MHz, the 100 kOhm being the bench's source
    density = 4 * 1.380649e-23 * 300.15 * (1 / 25e3 + 1 / 100e3)
    assert values["in_rms_na"] == pytest.approx(math.sqrt(density * 999e3) * 1e9, rel=0.005)


# a ramp of T = 1 us to 1.2 V into tau = rsettle * 100 pF leaves 1.2 V (tau/T) (exp(T/tau) - 1) exp(-t/tau)
# at t = 20 us, 9.19 mV at 40 kOhm and 11.58 mV at 42 kOhm, either side of the 10 mV bound
@needs_ngspice
@pytest.mark.parametrize("rsettle, settled", [("40k", 1), ("42k", 0)])
def test_startup_rc(rsettle, settled, tmp_path):
    values = simulate(committed("startup"), "rc", tmp_path, [f"rsettle={rsettle}"], ["settled"])
    assert values["settled"] == settled


@needs_ngspice
def test_tran_cubic_fundamental(tmp_path):
    values = simulate(committed("tran"), "cubic", tmp_path, wanted=["zt_10ua_db"])

    # a i - b i^3 at amplitude I has a fundamental of a I - 3/4 b I^3 = 0.32 V - 0.032 V, so 20 log10(0.9);
    # the 159 kHz pole after it turns the phase alike in ac and tran
    assert values["zt_10ua_db"] == pytest.approx(20 * math.log10(0.9), abs=0.005)
