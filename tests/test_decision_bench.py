import pytest

from conftest import ROOT, run_deck

CASES = ROOT / "tests" / "cases" / "decision"
STANDIN = CASES / "detector.spice"
OTHER_CELLS = ("k1", "bias_mirror", "reference", "differentiator", "input_selector", "charge", "k2", "delay_latch")
STEP_NS = 0.390625
# half the last bracket of the search
RESOLUTION_NS = 0.011

# canh skew of the htd cases in ns, in the order of the bench's bits
SKEWS = (0.2, -0.2, 0.2, -0.2, -0.2, 0.2, -0.2, 0.2, 0.4, -0.4, 0.4, -0.4, -0.4, 0.4, -0.4, 0.4,
         1, -1, 1, -1, -1, 1, -1, 1)
OTHER_CASES = ("hsr_rd_canh_faster", "hsr_dr_canh_faster", "hsr_rd_canh_slower", "hsr_dr_canh_slower",
               "seen_low_path_b_off", "seen_low_path_a_off", "seen_high_over_arm")
POINTS = ("point_rd_ns", "point_dr_ns")


def htd_cases():
    """name, transition type and skew of each htd case"""
    cases = []
    for index, skew in enumerate(SKEWS):
        kind = "rd" if index % 2 == 0 else "dr"
        swap = (index // 2) % 2
        sense = "late" if skew > 0 else "early"
        cases.append((f"htd_{kind}_swap{swap}_{sense}_{round(abs(skew) * 1000)}ps", kind, skew))
    return cases


def run_decision(folder, detector=STANDIN, params=None, **knobs):
    cells = {name: CASES / "empty.spice" for name in OTHER_CELLS}
    cells["detector"] = detector
    return run_deck(folder, "decision.sp", cells=cells, instances={"Xdut": knobs} if knobs else None,
                    params=params)


def case_results(figures):
    names = [name for name, _, _ in htd_cases()] + list(OTHER_CASES)
    assert all(len(figures.get(name, [])) == 1 for name in names), figures
    return {name: figures[name][0] for name in names}


def assert_nothing_printed(figures):
    assert set(figures) <= {"cpu_s"}, figures


@pytest.mark.parametrize("edge", ["10n", "50n"])
def test_every_case_passes_without_offset(tmp_path, edge):
    figures, log = run_decision(tmp_path, params={"edge": edge})
    assert set(case_results(figures).values()) == {1}, log
    assert figures["cases_failed"] == [0]
    for name in POINTS:
        assert figures[name] == pytest.approx([0], abs=RESOLUTION_NS), log
    assert len(figures["cpu_s"]) == 1


@pytest.mark.parametrize("offset_rd, offset_dr", [(0.195, -0.205), (-0.205, 0.195)])
def test_decision_point_follows_the_offset(tmp_path, offset_rd, offset_dr):
    # 5 ps inside and past the 0.2 ns cases: only the cases between 0 and the offset read wrong
    figures, log = run_decision(tmp_path, offset_rd=offset_rd, offset_dr=offset_dr)
    assert figures["point_rd_ns"] == pytest.approx([offset_rd], abs=RESOLUTION_NS), log
    assert figures["point_dr_ns"] == pytest.approx([offset_dr], abs=RESOLUTION_NS), log
    offsets = {"rd": offset_rd, "dr": offset_dr}
    results = case_results(figures)
    for name, kind, skew in htd_cases():
        assert results[name] == ((skew > offsets[kind]) == (skew > 0)), name
    assert all(results[name] == 1 for name in OTHER_CASES)
    assert figures["cases_failed"] == [2]


@pytest.mark.parametrize("offset", [0.35, STEP_NS + 0.005])
def test_offset_past_the_search_range_prints_no_point(tmp_path, offset):
    # inside and past one delay step: neither point is printed, so both rows fail
    figures, log = run_decision(tmp_path, offset_rd=offset, offset_dr=-offset)
    assert not any(name in figures for name in POINTS), log
    assert log.count("htd does not change") == 2
    results = case_results(figures)
    for name, kind, skew in htd_cases():
        wrong = abs(skew) < offset and (skew > 0) == (kind == "rd")
        assert results[name] == (not wrong), name
    assert figures["cases_failed"] == [4]


def test_inverted_htd_fails_every_htd_case(tmp_path):
    figures, log = run_decision(tmp_path, htd_inverted=1)
    results = case_results(figures)
    assert all(results[name] == 0 for name, _, _ in htd_cases())
    assert all(results[name] == 1 for name in OTHER_CASES)
    assert figures["cases_failed"] == [24]
    assert not any(name in figures for name in POINTS)
    assert log.count("htd does not change") == 2


@pytest.mark.parametrize("ignored, missed", [(1, "seen_low_path_a_off"), (2, "seen_low_path_b_off")])
def test_seen_that_ignores_a_path_fails_its_case(tmp_path, ignored, missed):
    figures, log = run_decision(tmp_path, ignore_path=ignored)
    results = case_results(figures)
    assert results[missed] == 0, log
    assert sum(results.values()) == len(results) - 1
    assert figures["cases_failed"] == [1]


def test_edge_set_latch_misses_the_pulse_over_arm(tmp_path):
    figures, log = run_decision(tmp_path, edge_set=1)
    results = case_results(figures)
    assert results["seen_high_over_arm"] == 0, log
    assert figures["cases_failed"] == [1]


@pytest.mark.parametrize("level", [0.91, 0.89, 0.11, 0.09])
def test_htd_level_limits(tmp_path, level):
    # htd held at a fraction of vdd: above 90% it reads high and below 10% low, so half of the cases
    # pass and the search finds no change. in between no search run can read it, and nothing is printed
    figures, log = run_decision(tmp_path, htd_stuck=level)
    if level > 0.9 or level < 0.1:
        results = case_results(figures)
        assert all(results[name] == ((skew > 0) == (level > 0.5)) for name, _, skew in htd_cases())
        assert figures["cases_failed"] == [12]
        assert not any(name in figures for name in POINTS)
        assert log.count("htd does not change") == 2
    else:
        assert "htd or seen is not settled" in log
        assert_nothing_printed(figures)


@pytest.mark.parametrize("offset_rd, offset_dr", [(0.29, -0.31), (-0.31, 0.29)])
def test_search_range(tmp_path, offset_rd, offset_dr):
    # the bracket next to an end of the search range holds an end that no run has moved, so a point
    # beyond 0.3 ns is not printed
    figures, log = run_decision(tmp_path, offset_rd=offset_rd, offset_dr=offset_dr)
    inside, outside = ("point_rd_ns", "point_dr_ns") if offset_rd > 0 else ("point_dr_ns", "point_rd_ns")
    assert figures[inside] == pytest.approx([0.29], abs=RESOLUTION_NS), log
    assert outside not in figures
    assert log.count("htd does not change") == 1


@pytest.mark.parametrize("settle", ["4.05u", "4.07u"])
def test_every_run_starts_after_the_settling_time(tmp_path, settle):
    # K1 stays off up to settle, and the first edge of every run starts at 4.06 us. a later settle
    # fires both lines of bit 0 at once, so htd reads canh as early in the case and in every search run
    figures, log = run_decision(tmp_path, settle=settle)
    if settle == "4.05u":
        assert figures["cases_failed"] == [0], log
        assert all(name in figures for name in POINTS), log
    else:
        assert case_results(figures)["htd_rd_swap0_late_200ps"] == 0, log
        assert figures["cases_failed"] == [1]
        assert "point_rd_ns" not in figures
        assert "htd does not change between -0.3 and 0.3 ns of canh skew for point_rd_ns" in log


def test_early_stop_prints_nothing(tmp_path):
    figures, log = run_decision(tmp_path, stop_at="20u")
    assert "transient of run 0 stopped" in log
    assert_nothing_printed(figures)


@pytest.mark.parametrize("detector", ["missing.spice", "empty.spice"])
def test_missing_detector_prints_nothing(tmp_path, detector):
    # no file at all, and a file without the subcircuit
    figures, log = run_decision(tmp_path, detector=CASES / detector if detector == "empty.spice" else tmp_path / detector)
    assert_nothing_printed(figures)
    assert "error" in log.lower()


@pytest.mark.parametrize("edge", ["50", "101n", "0.9n"])
def test_edge_outside_the_layout_prints_nothing(tmp_path, edge):
    # a value without its unit reads as seconds
    figures, log = run_decision(tmp_path, params={"edge": edge})
    assert "lies outside 1 to 100 ns" in log
    assert_nothing_printed(figures)
