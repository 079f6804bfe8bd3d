import pytest

from ortolan import report

LOG = """cmti_high_rise_vns = 30
cmti_high_fall_vns = 30
cmti_low_rise_vns = 20
cmti_low_fall_vns = 20
cmti_static_vns = 20
iq_ua = 125.2
x_excursion_v = 0.52
note: the rise ramp at 50 V/ns flipped the high state 0.27 ns after its end
"""


def write_run(folder, name, text=LOG):
    run = folder / name
    run.mkdir()
    (run / "post.log").write_text(text)


def test_runs_in_corner_then_sample_order(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "tt", "ff_1v98_125c"):
        write_run(tmp_path, name)
    lines = report.table(tmp_path, report.COLUMNS["hold"]).splitlines()
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| ff_1v98_125c", "| tt", "| tt_sample_2", "| tt_sample_10"]
    assert lines[3] == "| tt | 30 | 30 | 20 | 20 | 20 | 125.2 | 0.52 |"


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt", LOG.replace("iq_ua = 125.2\n", ""))
    with pytest.raises(report.ReportError, match="has no iq_ua"):
        report.table(tmp_path, report.COLUMNS["hold"])


def test_missing_log_and_empty_folder_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no run folders"):
        report.table(tmp_path, report.COLUMNS["hold"])
    (tmp_path / "tt").mkdir()
    with pytest.raises(report.ReportError, match="post.log is missing"):
        report.table(tmp_path, report.COLUMNS["hold"])
    assert report.main(["hold", str(tmp_path)]) == 1


RECOVERY_LOG = """recovery_rise_5vns_0ns_delay_ns = 0.61
recovery_fall_20vns_1p5ns_delay_ns = 1.9
recovery_rise_20vns_7p5ns_delay_ns = 0.4
recovery_missed_cases = 0
"""


@pytest.mark.parametrize("order", [1, -1])
def test_recovery_names_slowest_and_fastest(tmp_path, order):
    lines = RECOVERY_LOG.splitlines()
    write_run(tmp_path, "tt_vddl_1.6", "\n".join(lines[:3][::order] + lines[3:]) + "\n")
    table = report.recovery_table(tmp_path).splitlines()
    assert table[2] == "| tt_vddl_1.6 | fall_20vns_1p5ns | 1.900 | rise_20vns_7p5ns | 0.400 |"


def test_recovery_without_cases_fails(tmp_path):
    write_run(tmp_path, "tt_vddl_1.6", "recovery_missed_cases = 16\n")
    with pytest.raises(report.ReportError, match="no recovery case"):
        report.recovery_table(tmp_path)
