from collections import Counter

import klayout.db as db
import pytest

KIT_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
NSD = (7, 0)
BOUNDARY = (189, 4)


def ring(points):
    # One polygon, whatever its first point and direction
    start = points.index(min(points))
    forward = points[start:] + points[:start]
    backward = forward[:1] + forward[:0:-1]
    return tuple(min(forward, backward))


def listed_shapes(path):
    polygons, texts = Counter(), Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "cell":
            continue
        if words[0] == "polygon":
            numbers = [int(word) for word in words[1:]]
            points = ring(list(zip(numbers[2::2], numbers[3::2])))
            polygons[(numbers[0], numbers[1], points)] += 1
        else:
            texts[(*map(int, words[1:5]), words[5])] += 1
    return polygons, texts


def read_back(layout):
    cell = layout.top_cell()
    polygons, texts = Counter(), Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                texts[(info.layer, info.datatype, text.x, text.y, text.string)] += 1
            else:
                points = ring([(point.x, point.y) for point in shape.polygon.each_point_hull()])
                polygons[(info.layer, info.datatype, points)] += 1
    return polygons, texts


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_shapes_survive_a_round_trip(run, cases, tmp_path):
    shapes = cases / "gds" / "shapes.txt"
    gds = tmp_path / "roundtrip.gds"
    result = run("hasp-gds", shapes, gds)
    assert result.returncode == 0, result.stderr

    layout = load(gds)
    assert layout.dbu == pytest.approx(0.001, rel=1e-12)
    assert layout.top_cell().name == "roundtrip"
    assert read_back(layout) == listed_shapes(shapes)


@pytest.mark.parametrize("case, line", [
    ("two_points.txt", 3),
    ("odd_coordinates.txt", 3),
    ("text_extra_word.txt", 3),
])
def test_garbled_shapes_fail(run, cases, tmp_path, case, line):
    shapes = cases / "gds" / case
    result = run("hasp-gds", shapes, tmp_path / "out.gds")
    assert result.returncode == 1
    assert f"{shapes}:{line}:" in result.stderr


def test_missing_shapes_fail(run, tmp_path):
    shapes = tmp_path / "absent.txt"
    result = run("hasp-gds", shapes, tmp_path / "out.gds")
    assert result.returncode == 1
    assert f"{shapes}: cannot read the file" in result.stderr


def test_inverter_has_the_kit_layers(built):
    layout = load(built["hs_inv_1"]["gds"])
    cell = layout.top_cell()
    drawn = set()
    for index in layout.layer_indexes():
        if not cell.bbox_per_layer(index).empty():
            info = layout.get_info(index)
            drawn.add((info.layer, info.datatype))
    assert set(KIT_LAYERS.values()) <= drawn
    assert NSD not in drawn

    boundary = cell.bbox_per_layer(layout.layer(*BOUNDARY))
    assert (boundary.width() * layout.dbu, boundary.height() * layout.dbu) == pytest.approx((1.44, 7.56))
