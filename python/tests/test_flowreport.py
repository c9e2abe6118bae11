import pytest

from elaramp.flowreport import (ReportError, activity_annotation, check_reset_paths, end_report, power_report,
                                routing, short_report, worst_slacks)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 72.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
Took 76 seconds: detailed_route -output_drc 5_route_drc.rpt
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

MAX_REPORT = """\
max_delay/setup group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
n_on[2]$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1) 1000.54    2.17  998.38 (MET)

max_delay/setup group clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
acc[6]$_DFFE_PN0N_/D (sg13g2_dfrbpq_1) 1000.61  506.46  494.15 (MET)

"""

MIN_REPORT = """\
min_delay/hold group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
acc[3]$_DFFE_PN0N_/RESET_B (sg13g2_dfrbpq_1)    1.54    1.24   -0.30 (VIOLATED)

min_delay/hold group clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
sync[1]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.75    1.05    0.29 (MET)
p_on[0] (output)                        0.78    1.14    0.36 (MET)

"""


def path(start, end, check, delay):
    return (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {end} ({check} check against rising-edge clock clk)\n"
            f"Path Group: asynchronous\nPath Type: {delay}\n\n\n")


REGISTERS = ["sync[0]$_DFF_PN0_", "sync[1]$_DFF_PN0_", "acc[0]$_DFFE_PN0N_", "clear$_DFF_PN1_"]
ASYNC_REPORT = (path("sync[1]$_DFF_PN0_", "acc[0]$_DFFE_PN0N_", "removal", "min")
                + path("sync[1]$_DFF_PN0_", "clear$_DFF_PN1_", "removal", "min")
                + path("sync[1]$_DFF_PN0_", "clear$_DFF_PN1_", "recovery", "max")
                + path("sync[1]$_DFF_PN0_", "acc[0]$_DFFE_PN0N_", "recovery", "max"))

POWER_REPORT = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.10e-06   1.00e-07   1.40e-08   1.21e-06  70.0%
Combinational          2.00e-07   2.80e-07   3.02e-08   5.10e-07  29.5%
Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.30e-06   3.80e-07   4.42e-08   1.72e-06 100.0%
                          75.5%      22.0%       2.6%
"""


def test_routing_takes_the_last_pass_and_the_last_antenna_check():
    routed = routing(ROUTE_LOG)
    assert (routed.drc, routed.antenna, routed.violations) == (3, 2, 5)


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002"])
def test_routing_without_a_count_fails(drop):
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if drop not in line)
    with pytest.raises(ReportError):
        routing(log)


def test_worst_slacks_include_recovery_and_removal_with_their_sign():
    slacks = worst_slacks(MAX_REPORT, MIN_REPORT)
    assert slacks["setup"] == pytest.approx(494.15)
    assert slacks["recovery"] == pytest.approx(998.38)
    assert slacks["removal"] == pytest.approx(-0.30)
    assert slacks["hold"] == pytest.approx(-0.30)


def test_end_report_keeps_every_endpoint():
    report = end_report(MIN_REPORT)
    assert [check.endpoint for check in report[("min", "clk")]] == ["sync[1]$_DFF_PN0_/D", "p_on[0]"]
    assert report[("min", "clk")][1].actual == pytest.approx(1.14)


def test_a_missing_group_fails():
    clock_only = MAX_REPORT[MAX_REPORT.index("max_delay/setup group clk"):]
    with pytest.raises(ReportError, match="asynchronous"):
        worst_slacks(clock_only, MIN_REPORT)


def test_reports_swapped_between_delays_fail():
    with pytest.raises(ReportError):
        worst_slacks(MIN_REPORT, MAX_REPORT)


@pytest.mark.parametrize("garble", [
    ("494.15 (MET)", "494.15"),
    ("494.15 (MET)", "-494.15 (MET)"),
    ("1000.61  506.46", "1000.61 x506.46"),
    ("Endpoint", "Endpunkt"),
])
def test_garbled_end_report_fails(garble):
    with pytest.raises(ReportError):
        end_report(MAX_REPORT.replace(*garble))


def test_reset_paths_from_the_second_stage_reach_every_other_register():
    assert check_reset_paths(ASYNC_REPORT, REGISTERS, "sync[0]", "sync[1]") == 2


def test_a_register_without_a_recovery_check_fails():
    report = ASYNC_REPORT.replace(path("sync[1]$_DFF_PN0_", "clear$_DFF_PN1_", "recovery", "max"), "")
    with pytest.raises(ReportError, match="clear"):
        check_reset_paths(report, REGISTERS, "sync[0]", "sync[1]")


def test_a_reset_path_from_the_port_fails():
    report = ASYNC_REPORT.replace("Startpoint: sync[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
                                  "Startpoint: rst_n (input port clocked by clk)", 1)
    with pytest.raises(ReportError, match="rst_n"):
        check_reset_paths(report, REGISTERS, "sync[0]", "sync[1]")


def test_a_truncated_short_report_fails():
    with pytest.raises(ReportError):
        short_report(ASYNC_REPORT.rstrip().rsplit("\n", 1)[0])


def test_power_total_in_watts():
    power = power_report(POWER_REPORT)
    assert power.total == pytest.approx(1.72e-6)
    assert power.internal == pytest.approx(1.30e-6)
    assert power.switching == pytest.approx(3.80e-7)
    assert power.leakage == pytest.approx(4.42e-8)


@pytest.mark.parametrize("garble", [
    ("Total                  1.30e-06", "Total                  1.30e-0x"),
    ("1.72e-06 100.0%", "0.00e+00 100.0%"),
    ("3.80e-07   4.42e-08   1.72e-06 100.0%", "3.80e-07   4.42e-08   3.44e-06 100.0%"),
    ("(Watts)", "(mW)"),
])
def test_garbled_or_zero_power_fails(garble):
    with pytest.raises(ReportError):
        power_report(POWER_REPORT.replace(*garble))


def test_annotation_counts_the_vcd_pins():
    assert activity_annotation("vcd           962\nunannotated     0\n") == 962


@pytest.mark.parametrize("text", [
    "vcd             0\nunannotated   962\n",
    "vcd           950\nunannotated    12\n",
    "vcd           9x2\nunannotated     0\n",
    "",
])
def test_missing_or_partial_annotation_fails(text):
    with pytest.raises(ReportError):
        activity_annotation(text)
