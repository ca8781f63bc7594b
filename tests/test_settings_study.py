import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "study"))
import settings  # noqa: E402

PLAN = settings.transitions()


def values(difference_mv=-1.5, slope_mv=2.0, lead_ns=-0.05, cpu=700.0):
    """figures of a run whose equal pairs read difference_mv and whose pairs with canh 1 ns slower
    read slope_mv more, with every lead at lead_ns"""
    result = {"cpu_s": cpu}
    for index in range(len(PLAN)):
        result[f"lead_{index}"] = lead_ns * 1e-9
        result[f"htd_{index}"] = 3.3 if lead_ns > 0 else 0.0
    for pair, (edge, slower) in enumerate(settings.PAIRS):
        for kind in ("rd", "dr"):
            result[f"ch_{kind}_{pair}"] = 1.0 + (difference_mv + slower * slope_mv) * 1e-3
            result[f"cl_{kind}_{pair}"] = 1.0
    return result


def test_plan_holds_34_transitions_of_alternating_type():
    assert len(PLAN) == 34
    assert [dominant for _, _, dominant, _ in PLAN[:4]] == [1, 0, 1, 0]
    assert [swap for _, _, _, swap in PLAN[:4]] == [0, 0, 1, 1]


def test_error_is_the_difference_over_the_slope():
    result = settings.summary(values(difference_mv=-1.5, slope_mv=2.0, lead_ns=0.03))
    assert result["error_50_rd_ns"] == pytest.approx([-0.75, -0.75])
    assert result["error_10_dr_ns"] == pytest.approx([-0.75, -0.75])
    assert result["lead_50_rd_ns"] == pytest.approx([0.03] * 5)
    assert result["htd_50_dr"] == [1] * 5


def test_missing_measure_fails():
    broken = values()
    del broken["lead_7"]
    with pytest.raises(ValueError, match="not measured: lead_7"):
        settings.summary(broken)


def test_slope_that_is_not_positive_fails():
    with pytest.raises(ValueError, match="no positive slope"):
        settings.summary(values(slope_mv=0.0))


def test_garbled_line_is_not_read():
    assert settings.figures("lead_3 = 1.2e-11\nlead_4 = nonsense\ncpu_s = 12") == {"lead_3": 1.2e-11, "cpu_s": 12.0}


def write_run(folder, name, figures):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.out").write_text("\n".join(f"{key} = {value!r}" for key, value in figures.items()))


@pytest.mark.parametrize("first, second", [(-0.72, -0.76), (-0.76, -0.72)])
def test_table_gives_the_farthest_figure_from_the_reference(tmp_path, first, second):
    reference = values(difference_mv=-1.48)
    shifted = values(difference_mv=-1.48)
    # one pair of each order moves, the other stays
    shifted["ch_rd_0"] = 1.0 + first * 2.0e-3
    shifted["ch_rd_1"] = 1.0 + second * 2.0e-3
    write_run(tmp_path, "tight", reference)
    write_run(tmp_path, "r5_t5", shifted)
    rows = {row[0]: row for row in settings.table(tmp_path, ["tight", "r5_t5"])}
    assert float(rows["tight"][6]) == 0
    # the slope pair reads 0.52 mV, so an equal pair at d mV gives d / (0.52 - d) ns
    errors = [2 * error / (0.52 - 2 * error) for error in (first, second)]
    expected = max(abs(error - -1.48 / 2.0) for error in errors)
    assert expected > 0.005
    assert float(rows["r5_t5"][6]) == pytest.approx(expected, abs=1e-4)


def test_stopped_run_is_a_row_and_a_stopped_reference_fails(tmp_path):
    write_run(tmp_path, "tight", values())
    (tmp_path / "r4_t1").mkdir()
    (tmp_path / "r4_t1" / "run.out").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.5e-05\n")
    rows = {row[0]: row for row in settings.table(tmp_path, ["tight", "r4_t1"])}
    assert rows["r4_t1"][6:] == ("stopped", "timestep too small")
    with pytest.raises(ValueError, match="did not complete"):
        settings.table(tmp_path, ["r4_t1"], reference="r4_t1")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no run"):
        settings.table(tmp_path, ["tight"])
