import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, needs_ngspice
from nipsizer import NipsizerError, design, gmid, hand, spec

LIMITS = ROOT / "signoff/tia.limits.toml"
TABLES = ROOT / "build/tables"
POINTS = {"tia": ROOT / "designs/tia.json", "tia_hand": ROOT / "designs/tia_hand.json"}
CORNERS = list(spec.load(LIMITS).corners)
FIGURES = ["pair_gain", "second_gain", "rin_1k", "rin_1m", "idd", "loop_gain_1k", "pole_1k", "loop_gain_10meg",
           "pole_10meg", "pm_1k", "pm_100k", "pm_10meg", "sat_margin", f"r_bound_{hand.BOUND_CORNER}"]

# rows outside their band, each kept as a listed miss with the ratio that studies/hand_prediction printed
LISTED = {}


def names(point):
    devices = design.load(POINTS[point]).needed()
    return [f"{device}.{quantity}" for device in devices for quantity in hand.DEVICE_FIGURES] + FIGURES


def cases():
    found = []
    for point in POINTS:
        for corner in CORNERS:
            for name in names(point):
                reason = LISTED.get((point, corner, name))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                found.append(pytest.param(point, corner, name, marks=marks, id=f"{point}-{corner}-{name}"))
    return found


def tables_of_every_corner():
    """build/tables as make tables leaves it, swept again at the corners whose tables are missing or stale."""
    limits = spec.load(LIMITS)
    stale = []
    for corner in limits.corners:
        try:
            gmid.load(TABLES, corner, limits=limits)
        except NipsizerError:
            stale.append(corner)
    if stale:
        gmid.build(LIMITS, stale, TABLES, jobs=min(os.cpu_count() or 1, 4),
                   command="nipsizer tables --limits signoff/tia.limits.toml -o build/tables")
    return TABLES


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Both design points at every corner, predicted and simulated, with several ngspice runs at a time."""
    tables = tables_of_every_corner()
    folder = tmp_path_factory.mktemp("hand")
    work = [(point, corner) for point in POINTS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=min(os.cpu_count() or 1, 4)) as pool:
        futures = {key: pool.submit(hand.check, POINTS[key[0]], tables, LIMITS, folder / key[0], key[1])
                   for key in work}
        return {key: future.result() for key, future in futures.items()}


@needs_ngspice
@pytest.mark.parametrize("point, corner, name", cases())
def test_prediction(results, point, corner, name):
    prediction, found = results[point, corner]
    row = {row.name: row for row in found}[name]
    refusal = f" (no prediction: {prediction.refusal})" if prediction.refusal else ""
    assert row.inside, (f"{point} at {corner}, {name}: hand {row.predicted:.4g} {row.unit} against ngspice "
                        f"{row.simulated:.4g} {row.unit}, ratio {row.ratio:.3f}, outside their band of "
                        f"{row.band:g}{refusal}")


@needs_ngspice
@pytest.mark.parametrize("point", POINTS)
def test_every_row_is_compared(results, point):
    for corner in CORNERS:
        assert sorted(row.name for row in results[point, corner][1]) == sorted(names(point))


@needs_ngspice
def test_band_around_a_row(results):
    row = next(row for row in results["tia", "tt"][1] if row.name == "pair_gain")
    for factor, inside in ((hand.BAND * 0.999, True), (hand.BAND * 1.001, False)):
        assert hand.Row(row.name, row.simulated * factor, row.simulated, row.unit).inside is inside
        assert hand.Row(row.name, row.simulated / factor, row.simulated, row.unit).inside is inside


@needs_ngspice
def test_bound_at_every_corner(results):
    bounds = results["tia_hand", "tt"][0].bounds
    assert sorted(bounds) == sorted(CORNERS)

    # the highest resistance at the lowest supply gives the least current
    assert min(bounds, key=bounds.get) == "ss_hot"


@needs_ngspice
@pytest.mark.parametrize("point", POINTS)
def test_source_bulk_voltages_lie_inside_the_grid(results, point):
    axis = gmid.load(TABLES, "tt", limits=LIMITS)["nmos"].axes["vsb"]
    for corner in CORNERS:
        prediction = results[point, corner][0]
        for name, device in prediction.devices.items():
            assert axis[0] <= device.vsb <= axis[-1], f"{point} at {corner}: {name} vsb {device.vsb:.3f} V"


@needs_ngspice
@pytest.mark.parametrize("point", POINTS)
def test_each_source_bulk_voltage_follows_its_own_bias(results, point):
    limits = spec.load(LIMITS)
    for corner in CORNERS:
        prediction = results[point, corner][0]
        devices, nodes = prediction.devices, prediction.nodes
        vdd = limits.corners[corner].vdd
        assert devices["m2"].vsb == nodes["in"]
        assert devices["m16"].vsb == nodes["nbias"]
        assert devices["m15"].vsb == nodes["ncas"]
        for pair in ("m3", "m4"):
            assert devices[pair].vsb == pytest.approx(vdd - nodes["tail"])
        tied = set(devices) - {"m2", "m16", "m15", "m3", "m4"}
        assert all(devices[name].vsb == 0 for name in tied)

    # the pair's bulk on vdd puts the highest source-bulk voltage at ff_hot, as DR-17 found
    pair = {corner: results[point, corner][0].devices["m3"].vsb for corner in CORNERS}
    assert max(pair, key=pair.get) == "ff_hot"
    assert 0.55 < pair["ff_hot"] < 0.7


@pytest.mark.parametrize("vsb, refused", [(0.805, False), (0.815, True)])
def test_source_bulk_just_past_the_grid(vsb, refused):
    # RS-6: a source more than 10 mV past the last source-bulk voltage of the tables refuses the prediction
    tables_of_every_corner()
    limits = spec.load(LIMITS)
    point = design.load(POINTS["tia"])
    model = hand.Model(point, gmid.load(TABLES, "ff_hot", limits=limits), limits.corners["ff_hot"].vdd)
    if refused:
        with pytest.raises(NipsizerError, match="from source to bulk, past the tables' 0.8 V"):
            model.look("m3", "id_w", 0.3, vsb, vgs=0.6)
    else:
        assert model.look("m3", "id_w", 0.3, vsb, vgs=0.6) == model.look("m3", "id_w", 0.3, 0.8, vgs=0.6)
