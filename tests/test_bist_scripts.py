# Self-test script parsing tests

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bist_report  # noqa: E402
import bist_sim  # noqa: E402

ReportError = bist_report.ReportError

MARCH_LOG = """\
tb: case inject_up_r1w0_a5, 1 run(s), expecting FAIL=1 FAIL_ADDR=5
tb: corrupting bit 7 of operation 58 (element 2, address 5)
SUMMARY case=inject_up_r1w0_a5 done=1 fail=1 fail_addr=5 operations=160 errors=0 unknown=0
"""

FLOW_LOG = """\
read_sdc /work/build/results/6_final.sdc
rhovell_bist_report scene=slow setup_ns={slow_setup} hold_ns={slow_hold}
rhovell_bist_report scene=fast setup_ns={fast_setup} hold_ns={fast_hold}
[INFO ANT-0002] Found 0 net violations.
rhovell_bist_report antenna_nets=0 unrouted=0 placement=0
"""

KLAYOUT_DB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M3Fil.h/k</name><description>Metal3 and Metal3:filler coverage ratio for any 800 x 800 um2 chip area</description></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def klayout_item(rule, multiplicity=1):
    return (f"  <item><category>'{rule}'</category><cell>rhovell_bist</cell>"
            f"<multiplicity>{multiplicity}</multiplicity></item>")


def flow_log(slow_setup, slow_hold, fast_setup, fast_hold):
    return FLOW_LOG.format(slow_setup=slow_setup, slow_hold=slow_hold,
                           fast_setup=fast_setup, fast_hold=fast_hold)


# Testbench summaries

def test_summary_fields_are_read():
    summary = bist_report.parse_summary(MARCH_LOG)
    assert summary["case"] == "inject_up_r1w0_a5"
    assert summary["fail"] == 1
    assert summary["fail_addr"] == 5
    assert summary["operations"] == 160


def test_summary_missing_raises():
    with pytest.raises(ReportError):
        bist_report.parse_summary("tb: case clean\n")


def test_two_summaries_raise():
    with pytest.raises(ReportError):
        bist_report.parse_summary(MARCH_LOG + MARCH_LOG)


@pytest.mark.parametrize("line", [
    "SUMMARY case=clean done=1 fail=x fail_addr=0 operations=160 errors=0 unknown=0",
    "SUMMARY case=clean done=1 fail fail_addr=0 operations=160 errors=0 unknown=0",
    "SUMMARY case=clean done=1 done=0 fail=0 fail_addr=0 operations=160 errors=0 unknown=0",
    "SUMMARY case=clean done=1 fail=0 fail_addr=-1 operations=160 errors=0 unknown=0",
])
def test_garbled_summary_raises(line):
    with pytest.raises(ReportError):
        bist_report.parse_summary(line + "\n")


def test_expected_injection_passes():
    summary = bist_report.parse_summary(MARCH_LOG)
    assert bist_report.march_misses(summary, True, 5, 160) == []


def test_wrong_address_is_a_miss():
    summary = bist_report.parse_summary(MARCH_LOG)
    misses = bist_report.march_misses(summary, True, 12, 160)
    assert len(misses) == 1 and "FAIL_ADDR=5" in misses[0]


def test_missed_injection_is_a_miss():
    summary = bist_report.parse_summary(MARCH_LOG.replace("fail=1", "fail=0"))
    assert bist_report.march_misses(summary, True, 5, 160)


def test_unexpected_fail_is_a_miss():
    summary = bist_report.parse_summary(MARCH_LOG)
    assert bist_report.march_misses(summary, False, 0, 160)


def test_bench_errors_and_short_run_are_misses():
    summary = bist_report.parse_summary(
        MARCH_LOG.replace("errors=0", "errors=2").replace("operations=160", "operations=80"))
    misses = bist_report.march_misses(summary, True, 5, 160)
    assert len(misses) == 2


def test_summary_without_a_field_raises():
    summary = bist_report.parse_summary(MARCH_LOG.replace(" unknown=0", ""))
    with pytest.raises(ReportError):
        bist_report.march_misses(summary, True, 5, 160)


def test_reset_summary():
    summary = bist_report.parse_summary("SUMMARY case=reset checks=99 unknown=0 errors=0\n")
    assert bist_report.reset_misses(summary) == []
    failed = bist_report.parse_summary("SUMMARY case=reset checks=99 unknown=3 errors=1\n")
    assert bist_report.reset_misses(failed)


def test_reset_without_checks_raises():
    summary = bist_report.parse_summary("SUMMARY case=reset checks=0 unknown=0 errors=0\n")
    with pytest.raises(ReportError):
        bist_report.reset_misses(summary)


def test_injections_cover_two_addresses_and_a_down_element():
    injected = [(plusargs, address) for _, plusargs, fail, address, _ in bist_sim.MARCH_CASES
                if fail and any(argument.startswith("+inject=") for argument in plusargs)]
    assert len({address for _, address in injected}) >= 2
    elements = {int(argument.split("=")[1].split(":")[0])
                for plusargs, _ in injected for argument in plusargs
                if argument.startswith("+inject=")}
    assert elements & {3, 4}


# Flow report

def test_corner_slack_is_read():
    slack, physical = bist_report.parse_flow_report(flow_log(3.9591, 0.8208, 4.4316, 0.1922))
    assert slack["slow"] == (3.9591, 0.8208)
    assert slack["fast"] == (4.4316, 0.1922)
    assert physical == {"antenna_nets": 0, "unrouted": 0, "placement": 0}


@pytest.mark.parametrize("slow, fast", [((1.5, 0.4), (2.5, -0.2)), ((2.5, -0.2), (1.5, 0.4))])
def test_worst_slack_in_both_orders(slow, fast):
    slack, _ = bist_report.parse_flow_report(flow_log(slow[0], slow[1], fast[0], fast[1]))
    assert bist_report.worst_slack(slack, "setup") == 1.5
    assert bist_report.worst_slack(slack, "hold") == -0.2


def test_negative_setup_is_kept():
    slack, _ = bist_report.parse_flow_report(flow_log(-0.35, 0.5, 2.0, 0.3))
    assert bist_report.worst_slack(slack, "setup") == -0.35


def test_missing_corner_raises():
    text = "\n".join(line for line in flow_log(1, 1, 1, 1).splitlines() if "scene=fast" not in line)
    with pytest.raises(ReportError):
        bist_report.parse_flow_report(text)


@pytest.mark.parametrize("value", ["nan", "inf", "abc", "1.2.3"])
def test_garbled_slack_raises(value):
    with pytest.raises(ReportError):
        bist_report.parse_flow_report(flow_log(value, 0.5, 2.0, 0.3))


def test_duplicate_corner_raises():
    text = flow_log(1, 1, 1, 1) + "rhovell_bist_report scene=slow setup_ns=2 hold_ns=2\n"
    with pytest.raises(ReportError):
        bist_report.parse_flow_report(text)


def test_missing_physical_counts_raise():
    text = "\n".join(line for line in flow_log(1, 1, 1, 1).splitlines() if "antenna" not in line)
    with pytest.raises(ReportError):
        bist_report.parse_flow_report(text)


def test_empty_flow_report_raises():
    with pytest.raises(ReportError):
        bist_report.parse_flow_report("")


def test_worst_slack_needs_both_corners():
    with pytest.raises(ReportError):
        bist_report.worst_slack({"slow": (1.0, 1.0)}, "setup")


# DRC reports

def test_route_drc_markers_are_counted():
    text = ("violation type: Short\n  srcs: net:a net:b\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
            "violation type: Metal Spacing\n  srcs: net:c\n")
    assert bist_report.count_route_drc(text) == 2
    assert bist_report.count_route_drc("") == 0


def test_garbled_route_drc_raises():
    with pytest.raises(ReportError):
        bist_report.count_route_drc("Error: detailed routing stopped\n")


def test_klayout_density_rules_are_set_apart():
    text = KLAYOUT_DB.format(items="\n".join(
        [klayout_item("M2.b", 3), klayout_item("M1.j/k"), klayout_item("M3Fil.h/k")]))
    counted, density = bist_report.count_klayout_drc(text)
    assert counted == 3
    assert density == {"M1.j/k": 1, "M3Fil.h/k": 1}


def test_clean_klayout_report():
    assert bist_report.count_klayout_drc(KLAYOUT_DB.format(items="")) == (0, {})


def test_klayout_unknown_rule_raises():
    with pytest.raises(ReportError):
        bist_report.count_klayout_drc(KLAYOUT_DB.format(items=klayout_item("Via9.z")))


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n",
                                  "<report-database><categories/></report-database>"])
def test_unreadable_klayout_report_raises(text):
    with pytest.raises(ReportError):
        bist_report.count_klayout_drc(text)
