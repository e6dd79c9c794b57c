# Flow report readers

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_flow  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


# worst slack over both corners, in both orders
@pytest.mark.parametrize("slow, fast", [(0.30, 0.12), (0.12, 0.30)])
def test_worst_corner(tmp_path, slow, fast):
    report = write(tmp_path / "6_corner_slack.rpt",
                   f"setup slow 40.0 a/D\nhold slow {slow} a/D\nsetup fast 80.0 b/D\nhold fast {fast} b/D\n")
    slacks = logic_flow.corner_slacks(report)
    assert min(slacks[("hold", corner)] for corner in logic_flow.CORNERS) == 0.12
    assert min(slacks[("setup", corner)] for corner in logic_flow.CORNERS) == 40.0


# a missing corner, a garbled line or a missing file fails
@pytest.mark.parametrize("text", ["setup slow 1.0 a\nhold slow 1.0 a\nsetup fast 1.0 a\n",
                                  "setup slow 1.0 a\nhold slow nan? a\nsetup fast 1.0 a\nhold fast 1.0 a\n",
                                  "setup typ 1.0 a\nhold slow 1.0 a\nsetup fast 1.0 a\nhold fast 1.0 a\n"])
def test_bad_corner_report(tmp_path, text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.corner_slacks(write(tmp_path / "6_corner_slack.rpt", text))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.corner_slacks(str(tmp_path / "absent.rpt"))


# a metric that is absent or not a number fails
def test_metrics(tmp_path):
    path = write(tmp_path / "5_2_route.json", json.dumps({"drc": 3, "text": "0"}))
    assert logic_flow.metrics(path, ["drc"]) == {"drc": 3}
    for name in ("text", "absent"):
        with pytest.raises(logic_flow.FlowError):
            logic_flow.metrics(path, [name])


DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database><items>
<item><category>'M1.b'</category></item>
<item><category>'M1.b'</category></item>
<item><category>'M1.j/k'</category></item>
</items></report-database>
"""


# markers are counted by rule, and a count that disagrees with the database fails
def test_drc_counts(tmp_path):
    database = write(tmp_path / "6_drc.lyrdb", DATABASE)
    counts = logic_flow.drc_counts(database, write(tmp_path / "6_drc_count.rpt", "3\n"))
    assert counts == {"M1.b": 2, "M1.j/k": 1}
    assert "M1.j/k" in logic_flow.DENSITY_RULES and "M1.b" not in logic_flow.DENSITY_RULES
    for text in ("2\n", "three\n"):
        with pytest.raises(logic_flow.FlowError):
            logic_flow.drc_counts(database, write(tmp_path / "6_drc_count.rpt", text))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.drc_counts(write(tmp_path / "bad.lyrdb", "<report-database><items>"),
                              write(tmp_path / "6_drc_count.rpt", "0\n"))
