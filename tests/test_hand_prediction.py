import pytest

from conftest import ROOT, needs_ngspice
from nipsizer import design, gmid, hand, spec

DESIGN = ROOT / "designs/tia_hand.json"
LIMITS = ROOT / "signoff/tia.limits.toml"
POINT = design.load(DESIGN)
NAMES = [f"{device}.{quantity}" for device in POINT.needed() for quantity in hand.DEVICE_FIGURES]
NAMES += ["pair_gain", "second_gain", "rin_1k", "idd", "loop_gain_1k", "pole_1k", "loop_gain_10meg", "pole_10meg",
          f"r_bound_{hand.BOUND_CORNER}"]


@pytest.fixture(scope="module")
def prediction(tmp_path_factory):
    """The baseline at tt, predicted from tables swept here beside the hand bench's figures."""
    folder = tmp_path_factory.mktemp("hand")
    tables = folder / "tables"
    others = [name for name in spec.load(LIMITS).corners if name != "tt"]
    gmid.build(LIMITS, ["tt"], tables, jobs=2, runs=folder / "runs")
    gmid.build(LIMITS, others, tables, jobs=2, runs=folder / "runs", parts=("res",))
    return hand.check(DESIGN, tables, LIMITS, folder / "sim", "tt")


@needs_ngspice
@pytest.mark.parametrize("name", NAMES)
def test_baseline_prediction(prediction, name):
    rows = {row.name: row for row in prediction[1]}
    row = rows[name]
    assert row.inside, (f"{name}: hand {row.predicted:.4g} {row.unit} against ngspice {row.simulated:.4g} {row.unit}, "
                        f"outside their band of {row.band:g}")


@needs_ngspice
def test_every_row_is_listed(prediction):
    assert sorted(row.name for row in prediction[1]) == sorted(NAMES)


@needs_ngspice
def test_band_around_a_baseline_row(prediction):
    row = next(row for row in prediction[1] if row.name == "pair_gain")
    for factor, inside in ((hand.BAND * 0.999, True), (hand.BAND * 1.001, False)):
        assert hand.Row(row.name, row.simulated * factor, row.simulated, row.unit).inside is inside
        assert hand.Row(row.name, row.simulated / factor, row.simulated, row.unit).inside is inside


@needs_ngspice
def test_bound_at_every_corner(prediction):
    bounds = prediction[0].bounds
    assert sorted(bounds) == sorted(spec.load(LIMITS).corners)

    # the highest resistance at the lowest supply gives the least current
    assert min(bounds, key=bounds.get) == "ss_hot"
