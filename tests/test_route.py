import math

import pytest

M1_SPACE = 180
PITCH = 420


def nm(text):
    return round(float(text) * 1000)


def pieces(output):
    drawn = []
    for line in output.splitlines():
        net, plane, *corners = line.split()
        drawn.append((net, plane, tuple(map(nm, corners))))
    return drawn


def terminals(problem, net):
    for line in problem.read_text().splitlines():
        words = line.split()
        if words[:2] == ["net", net]:
            return [(nm(x), int(track) * PITCH) for x, track in (word.split(":") for word in words[2:])]


def gap(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def covers(rect, point):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def joins(drawn, net, start, end):
    # Pieces of one net connect where they touch on one plane or through a Via1
    own = [(plane, rect) for name, plane, rect in drawn if name == net]
    reached = [index for index, (plane, rect) in enumerate(own) if plane == "Metal1" and covers(rect, start)]
    for index in reached:
        for other, (plane, rect) in enumerate(own):
            linked = plane == own[index][0] or "Via1" in (plane, own[index][0])
            if other not in reached and linked and gap(rect, own[index][1]) == 0:
                reached.append(other)
    return any(own[index][0] == "Metal1" and covers(own[index][1], end) for index in reached)


def test_two_pin_net_is_joined(run, cases):
    problem = cases / "route" / "two_pin.txt"
    result = run("hasp-route", problem)
    assert result.returncode == 0, result.stderr
    assert joins(pieces(result.stdout), "A", *terminals(problem, "A"))


def test_walled_off_net_fails(run, cases):
    result = run("hasp-route", cases / "route" / "walled_off.txt")
    assert result.returncode == 1
    assert "cell walled_off: net A cannot be routed" in result.stderr


def test_second_net_detours_around_the_first(run, cases):
    problem = cases / "route" / "detour.txt"
    result = run("hasp-route", problem)
    assert result.returncode == 0, result.stderr

    drawn = pieces(result.stdout)
    for net in ("A", "B"):
        assert joins(drawn, net, *terminals(problem, net))
    first = [rect for net, plane, rect in drawn if net == "A" and plane == "Metal1"]
    second = [rect for net, plane, rect in drawn if net == "B" and plane == "Metal1"]
    assert min(gap(a, b) for a in first for b in second) >= M1_SPACE


def test_nearest_terminal_order_does_not_matter(run, cases):
    listed = run("hasp-route", cases / "route" / "three_pin.txt")
    swapped = run("hasp-route", cases / "route" / "three_pin_swapped.txt")
    assert listed.returncode == swapped.returncode == 0
    assert sorted(pieces(listed.stdout)) == sorted(pieces(swapped.stdout))

    drawn = pieces(listed.stdout)
    start, *others = terminals(cases / "route" / "three_pin.txt", "N")
    assert all(joins(drawn, "N", start, end) for end in others)


def shifted(problem, target, dx, dy):
    lines = []
    for line in problem.read_text().splitlines():
        words = line.split()
        if words[:1] == ["obstacle"]:
            obstacle = tuple(nm(word) + step for word, step in zip(words[2:6], (dx, dy, dx, dy)))
            line = " ".join(words[:2] + [f"{value / 1000:.3f}" for value in obstacle] + words[6:])
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return obstacle


def on_line(rect, start, end):
    axis = 1 if start[1] == end[1] else 0
    return rect[axis] + rect[axis + 2] == 2 * start[axis]


# Every obstacle starts exactly at the Metal1 space from the straight wire. Moved 5 nm closer, it
# leaves the router a detour or a failure.
@pytest.mark.parametrize("case, towards", [
    ("spacing_above.txt", (0, -1)),
    ("spacing_below.txt", (0, 1)),
    ("spacing_left.txt", (1, 0)),
    ("spacing_right.txt", (-1, 0)),
])
@pytest.mark.parametrize("shift", [0, 5])
def test_obstacle_at_the_spacing_limit(run, cases, tmp_path, case, towards, shift):
    problem = tmp_path / case
    obstacle = shifted(cases / "route" / case, problem, towards[0] * shift, towards[1] * shift)
    result = run("hasp-route", problem)
    drawn = pieces(result.stdout)
    wires = [rect for net, plane, rect in drawn if plane == "Metal1"]
    start, end = terminals(problem, "A")

    if shift:
        assert result.returncode == 0 or "cell spacing: net A cannot be routed" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert all(on_line(rect, start, end) for rect in wires)
    if result.returncode == 0:
        assert joins(drawn, "A", start, end)
    assert all(gap(rect, obstacle) >= M1_SPACE for rect in wires)


def test_garbled_problem_fails(run, cases):
    problem = cases / "route" / "garbled.txt"
    result = run("hasp-route", problem)
    assert result.returncode == 1
    assert f"hasp-route: {problem}:5: a terminal is written X:TRACK" in result.stderr


def test_missing_problem_fails(run, tmp_path):
    problem = tmp_path / "absent.txt"
    result = run("hasp-route", problem)
    assert result.returncode == 1
    assert f"hasp-route: {problem}: cannot read the file" in result.stderr
