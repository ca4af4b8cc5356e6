"""Known-answer tests of flow/okerep_control/flow_report.py."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow" / "okerep_control"))
import flow_report  # noqa: E402


def path(path_type, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: above[3] (input port clocked by clk)
Endpoint: _412_ (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {path_type}

    Delay      Time   Description
---------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   8.0000    8.0000 ^ input external delay
                      data arrival time
---------------------------------------------------------
            {slack:8.4f}   slack ({state})

"""


def test_known_report():
    assert flow_report.parse_timing(path("max", 4.0312) + path("min", 0.2871)) == (4.0312, 0.2871)


def test_worst_path_of_each_type_in_either_order():
    paths = [path("max", 5.5), path("max", 3.25), path("min", 0.75), path("min", 0.5)]
    assert flow_report.parse_timing("".join(paths)) == (3.25, 0.5)
    assert flow_report.parse_timing("".join(reversed(paths))) == (3.25, 0.5)


def test_negative_slack_is_kept():
    assert flow_report.parse_timing(path("min", -0.125) + path("max", 2.0)) == (2.0, -0.125)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    path("max", 1.0),
    path("min", 1.0),
    path("max", 1.0) + path("min", 1.0).replace("Path Type: min\n", ""),
    path("max", 1.0) + path("min", 1.0).replace("(MET)", "(VIOLATED)"),
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_timing(text)


def test_route_and_antenna_counts():
    assert flow_report.parse_route(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert flow_report.parse_antennas("[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 4 pin violations.") == 2


@pytest.mark.parametrize("text", ["", "{}", "{\"detailedroute__route__drc_errors\": \"many\"}", "not json"])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_route(text)


def test_missing_antenna_count_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_antennas("[INFO ANT-0001] Found 0 pin violations.")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.main(tmp_path)


USAGE = """Cell type report:                       Count       Area
  Fill cell                              1038    5965.72
  Tap cell                                147     183.93
  Sequential cell                          85    2144.56
  Multi-Input combinational cell          315    1959.38
  Total                                  1761   11961.47
Design area 5996 um^2 50% utilization.
"""


def test_cell_count_leaves_out_fill_and_taps():
    assert flow_report.parse_size(USAGE) == (576, 5996.0)


@pytest.mark.parametrize("text", ["", USAGE.replace("Total", "Sum"), USAGE.replace("um^2", "mm^2"),
                                  USAGE + "  Total                                  1761   11961.47\n"])
def test_missing_or_garbled_size_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_size(text)
