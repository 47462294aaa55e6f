"""Access bench time grid."""

import pytest

from bidrow import stimulus


def grid_times(path):
    text = path.read_text()
    body = text[text.index("pwl(") + 4:text.rindex(")")]
    tokens = body.replace("+", " ").split()
    return [float(value.rstrip("n")) for value in tokens[0::2]], tokens[1::2]


def test_grid_corners_follow_each_clock_edge(tmp_path):
    schedule = stimulus.access_schedule()
    path = tmp_path / "grid.stim"
    stimulus.write_time_grid(schedule, path, "grid")
    times, levels = grid_times(path)
    print(f"grid: {len(times)} corners")

    count = round(stimulus.ACCESS_GRID_SPAN_NS * 1000 / stimulus.ACCESS_GRID_PS) + 1
    assert len(times) == 1 + count * stimulus.ACCESS_READS
    assert set(levels) == {"0"}
    assert times == sorted(times) and len(set(times)) == len(times)

    # every read's window starts at its edge and steps by the grid
    for index, (edge, *_) in enumerate(schedule.cycles):
        window = times[1 + index * count:1 + (index + 1) * count]
        assert window[0] == pytest.approx(edge)
        assert window[-1] == pytest.approx(edge + stimulus.ACCESS_GRID_SPAN_NS)
        steps = {round(b - a, 6) for a, b in zip(window, window[1:])}
        assert steps == {stimulus.ACCESS_GRID_PS / 1000}

