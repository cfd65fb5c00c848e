# ---------------------------------------------------------------------------
# test_gm_array_layout.py   placement order of the drawn array
# ---------------------------------------------------------------------------
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gm_array_layout  # noqa: E402
import netlists  # noqa: E402


def centroids(order, key):
    places = defaultdict(list)
    for index, unit in enumerate(order):
        places[key(unit)].append(index)
    return {name: sum(spots) / len(spots) for name, spots in places.items()}


def centre(order):
    return (len(order) - 1) / 2


def test_row_holds_every_unit_once():
    order = gm_array_layout.row_order()
    expected = 4 * (2 * netlists.MAIN_UNITS + 4 * netlists.LOAD_UNITS) + 2 * netlists.MAIN_UNITS + netlists.DUMMY_UNITS
    assert len(order) == expected


def test_main_groups_and_replica_share_the_centroid():
    order = gm_array_layout.row_order()
    found = centroids(order, lambda unit: unit[2])
    for name, place in found.items():
        if name.endswith((".ma", ".mb", ".ra", ".rb")) or name == "dummy":
            assert place == pytest.approx(centre(order)), name


def test_each_half_shares_the_centroid():
    order = gm_array_layout.row_order()
    found = centroids(order, lambda unit: (unit[2].split(".")[0], unit[1]))
    assert len(found) == 4 * 2 + 2 + 1
    for name, place in found.items():
        assert place == pytest.approx(centre(order)), name


def test_replica_sits_at_the_centre():
    order = gm_array_layout.row_order()
    middle = len(order) // 2
    assert {unit[2] for unit in order[middle - 2:middle + 2]} == {"rep.ra", "rep.rb"}


def test_dummies_sit_at_the_ends():
    order = gm_array_layout.row_order()
    half = netlists.DUMMY_UNITS // 2
    assert all(unit[2] == "dummy" for unit in order[:half] + order[-half:])
    assert all(unit[2] != "dummy" for unit in order[half:-half])


def test_load_change_redraws_the_row(monkeypatch):
    monkeypatch.setattr(netlists, "LOAD_UNITS", netlists.LOAD_UNITS + 1)
    order = gm_array_layout.row_order()
    assert sum(unit[2].endswith(".da") for unit in order) == 4 * netlists.LOAD_UNITS


def test_odd_main_count_is_refused(monkeypatch):
    monkeypatch.setattr(netlists, "MAIN_UNITS", 7)
    with pytest.raises(gm_array_layout.LayoutError, match="even"):
        gm_array_layout.row_order()


def test_bad_output_name_is_refused(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/gm_array_layout.py"), "--out", str(tmp_path / "a.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "gds" in done.stderr
    assert not (tmp_path / "a.txt").exists()


def test_filter_sources_reach_vfilt(tmp_path):
    order = gm_array_layout.row_order()
    for _, _, name, source in order:
        assert source == ("vfilt" if name.startswith("xgm") else "vddf"), name

    gm_array_layout.draw(tmp_path / "gm_array.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "gm_array.gds"))
    top = layout.cell("gm_array")
    drawn = sorted((instance.trans.disp.x, instance.cell.name) for instance in top.each_inst())
    assert [name for _, name in drawn] == ["inv_switched" if unit[3] == "vfilt" else "inv_unit" for unit in order]

    rail = gm_array_layout.BUS_Y0 + gm_array_layout.PORTS.index("vfilt") * gm_array_layout.BUS_STEP
    vias = [via.box.center() for via in top.shapes(layout.layer(*gm_array_layout.VIA1)).each()]
    on_rail = sorted(via.x for via in vias if rail < via.y < rail + gm_array_layout.BUS_WIDTH)
    assert on_rail == [index * gm_array_layout.PITCH + gm_array_layout.SOURCE_MID
                       for index, unit in enumerate(order) if unit[3] == "vfilt"]


def test_even_load_groups_share_the_centroid(monkeypatch):
    monkeypatch.setattr(netlists, "LOAD_UNITS", 4)
    order = gm_array_layout.row_order()
    for name, place in centroids(order, lambda unit: unit[2]).items():
        assert place == pytest.approx(centre(order)), name


def test_odd_load_groups_stay_near_the_centre():
    order = gm_array_layout.row_order()
    for name, place in centroids(order, lambda unit: unit[2]).items():
        assert abs(place - centre(order)) < 6, name


# ---------------------------------------------------------------------------
# Configurations
# ---------------------------------------------------------------------------
def channel_benches():
    for path in ["signoff/channel.toml", "signoff/channel3.toml", "benches/design.toml", "benches/crossings.toml"]:
        config = tomllib.loads((ROOT / path).read_text())
        for bench in config.get("bench", []):
            if "benches/channel.py" in bench.get("command", ""):
                yield path, bench


def test_channel_benches_take_the_drawn_array():
    benches = list(channel_benches())
    assert len(benches) >= 3
    for path, bench in benches:
        array = "gm_array3" if "--order 3" in bench["command"] else "gm_array"
        assert array in bench["cell"], f"{path}: bench {bench['name']} leaves out {array}"
