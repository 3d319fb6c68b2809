import pytest

from scaline.sta import report


def gap(raw, limit):
    return {"raw": raw, "less": raw, "limit": limit}


def test_the_worst_gap_is_the_largest_share_of_its_limit_in_either_order():
    # 3 ps of a 2 ps limit outweighs 8 ps of a 10 ps limit, and a negative gap counts by its size
    for order in ([gap(0.008, 0.010), gap(-0.003, 0.002)], [gap(-0.003, 0.002), gap(0.008, 0.010)]):
        assert report.worst(order, "raw")["raw"] == pytest.approx(-0.003)
    assert report.worst([], "raw") is None


def test_the_longest_and_the_shortest_net_that_a_cell_drives():
    context = {"design": {"nets": {"port": {"driver": "port"}, "long": {"driver": "u1/X"},
                                   "short": {"driver": "u2/X"}}},
               "wires": {"port": [("port", "u1/A", 1.0)], "long": [("u1/X", "b", 300.0), ("b", "u2/A", 400.0)],
                         "short": [("u2/X", "u3/A", 2.0)]}}
    assert report.end_nets(context) == ["long", "short"]
    context["wires"]["short"] = [("u2/X", "u3/A", 900.0)]
    assert report.end_nets(context) == ["short", "long"]
