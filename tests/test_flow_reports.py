"""Flow bench report parsing"""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SETUP = """
Startpoint: watchdog.ref_lost$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by clk_div)
Endpoint: hold (output port clocked by clk_ref)
Path Group: path delay
Path Type: max
Corner: slow

                           1.00   data required time
                          -1.76   data arrival time
-----------------------------------------------------------------------
                          -0.76   slack (VIOLATED)


Startpoint: reset_ref.rst_sync_n$_DFF_PN0_
Path Type: max
                           5.48   slack (MET)
"""

HOLD = """
Path Group: asynchronous
Path Type: min
Corner: fast
                   0.28    0.72   library removal time
-----------------------------------------------------------------------
                           0.12   slack (MET)

Path Group: clk_ref
                           0.15   slack (MET)
"""

ROUTE = """
    Completing 90% with 1 violations.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 3.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

MAGIC = """
DRC style is now "drc(full)"
Loading DRC CIF style.
magic_drc_total = 58
Total DRC errors found: 58
"""

LVS_MATCH = """
Number of devices: 8                       |Number of devices: 8
Netlists match uniquely.
Cell pin lists are equivalent.
Device classes sicring_ctrl and sicring_ctrl are equivalent.

Final result: Circuits match uniquely.
.
"""

LVS_MISMATCH = """
Number of devices: 1140                    |Number of devices: 1142 **Mismatch**
Number of nets: 1251                       |Number of nets: 1251
Final result: Netlists do not match.
"""

POWER = """
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.83e-04   5.45e-05   5.11e-07   6.38e-04  40.0%
----------------------------------------------------------------
Total                  1.10e-03   4.98e-04   5.14e-07   1.60e-03 100.0%
                          68.8%      31.2%       0.0%
"""

AREA = "reporting hold at the fast corner\nDesign area 12660 um^2 42% utilization.\n"


def test_known_reports_give_known_figures():
    assert flow.worst_slack(SETUP) == pytest.approx(-0.76)
    assert flow.worst_slack(HOLD) == pytest.approx(0.12)
    assert flow.route_violations(ROUTE) == 0
    assert flow.magic_drc_count(MAGIC) == 58
    assert flow.netgen_errors(LVS_MATCH) == 0
    assert flow.power_mw(POWER) == pytest.approx(1.60)
    assert flow.area_um2(AREA) == pytest.approx(12660)


def test_lvs_mismatch_counts_errors():
    assert flow.netgen_errors(LVS_MISMATCH) == 2
    assert flow.netgen_errors("Final result: Circuits match correctly.\nProperty errors were found.\n") == 1


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "absent.rpt")
    empty = tmp_path / "empty.rpt"
    empty.write_text("\n")
    with pytest.raises(flow.ReportError):
        flow.read_report(empty)


@pytest.mark.parametrize("parse, text", [
    (flow.worst_slack, "No paths found.\n"),
    (flow.worst_slack, "  slack (MET)\n"),
    (flow.route_violations, "[INFO DRT-0199]   Number of violations = 0.\n"),
    (flow.route_violations, "[INFO DRT-0198] Complete detail routing.\n"),
    (flow.magic_drc_count, "Total DRC errors found: ??\n"),
    (flow.netgen_errors, "Circuits match uniquely.\n"),
    (flow.netgen_errors, "Final result: \n"),
    (flow.power_mw, "Total  n/a n/a n/a n/a\n"),
    (flow.area_um2, "Design area um^2\n"),
])
def test_garbled_report_fails(parse, text):
    with pytest.raises(flow.ReportError):
        parse(text)


def test_escaped_names_renamed():
    text = "wire \\div_counter.gray[3] ;\n  .Q(\\div_counter.gray[3] ));\n"
    renamed = flow.rename_escaped(text)
    assert "\\" not in renamed
    assert renamed.count("esc_div_counter_gray_3_ ") == 2
