import math
import re
import shutil
import subprocess

import pytest

from conftest import DELETE, KIT, ROOT, device_line, microns, render_cell, run_deck, sizes_writer
from sizer import mismatch
from sizer.__main__ import main

SIZES = ROOT / "design" / "sizes.toml"
NETLIST = ROOT / "netlist" / "charge.spice"
STANDIN = ROOT / "tests" / "cases" / "charge" / "charge.spice"
CAPACITORS = ("XCH_RD", "XCL_RD", "XCH_DR", "XCL_DR")
VDD = 3.3
CURRENT = 6e-6
CAPACITANCE = 1e-12

# pulse widths of the bench, in s
SHORT, LONG, TOP = 30e-9, 90e-9, 165e-9

# the stand-in drives the dummy gates through 10 kOhm, and the bench holds them through 1 Ohm
HELD_DUMMY = 1 / (10e3 + 1)


@pytest.fixture
def write_design(tmp_path):
    return sizes_writer(tmp_path, SIZES)


def render(sizes, out, capsys):
    return render_cell(sizes, "charge", out, capsys)


# derived sizes

def test_capacitors_and_dummies_derived(write_design, tmp_path, capsys):
    out = tmp_path / "charge.spice"
    status, err = render(write_design(), out, capsys)
    assert status == 0, err
    text = out.read_text()
    kit = mismatch.load("/opt/pdk")
    for name in CAPACITORS:
        sizes = device_line(text, name)
        assert sizes["w"] == sizes["l"]
        side = microns(sizes["w"])
        assert kit.cmim.capacitance(side, side) == pytest.approx(1e-12, rel=5e-4)

    switch = device_line(text, "XMKCH_RD")
    for name in ("XMKDCH_RD", "XMKDCL_RD", "XMKDCH_DR", "XMKDCL_DR"):
        dummy = device_line(text, name)
        assert microns(dummy["w"]) == pytest.approx(microns(switch["w"]) / 2)
        assert (dummy["l"], dummy["ng"], dummy["m"]) == (switch["l"], switch["ng"], switch["m"])
    assert "* derived mos.mkd: w = 0.3 um, l = 0.6 um, half of mos.mk" in text


@pytest.mark.parametrize("changes, width, length", [
    ({"charge.mos.mk.w": 1.2}, "0.6u", "0.6u"),
    ({"charge.mos.mk.l": 0.8}, "0.3u", "0.8u"),
    ({"charge.mos.mk.w": 1.25, "charge.mos.mk.ng": 2}, "0.625u", "0.6u"),
])
def test_dummy_follows_switch(write_design, tmp_path, capsys, changes, width, length):
    out = tmp_path / "charge.spice"
    status, err = render(write_design(changes), out, capsys)
    assert status == 0, err
    dummy = device_line(out.read_text(), "XMKDCL_DR")
    assert (dummy["w"], dummy["l"]) == (width, length)


@pytest.mark.parametrize("capacitance_pf", [0.5, 2])
def test_capacitors_follow_the_design_value(write_design, tmp_path, capsys, capacitance_pf):
    out = tmp_path / "charge.spice"
    status, err = render(write_design({"charge.design.capacitance_pf": capacitance_pf}), out, capsys)
    assert status == 0, err
    side = microns(device_line(out.read_text(), "XCL_RD")["w"])
    assert mismatch.load("/opt/pdk").cmim.capacitance(side, side) == pytest.approx(capacitance_pf * 1e-12, rel=5e-4)


# refusals

@pytest.mark.parametrize("changes, message", [
    ({"charge.mos.mkd": {"w": 0.3}}, "charge.mos.mkd.w: is derived by sizer"),
    ({"charge.mos.mkd": {"ng": 1}}, "charge.mos.mkd.ng: is derived by sizer"),
    ({"charge.cap.ch_rd": {"w": 25.765}}, "charge.cap.ch_rd.w: is derived by sizer"),
    ({"charge.design.capacitance_pf": DELETE}, "charge.design.capacitance_pf: missing design value"),
    ({"charge.design.capacitance_pf": 0}, "charge.design.capacitance_pf: design value must be positive"),
    ({"charge.design.capacitance_pf": "1p"}, "charge.design.capacitance_pf: design value must be a number"),
    ({"charge.design.capacitance_pf": 0.0015}, "charge.cap.ch_rd: 0.95 um square for 0.0015 pF is below"),
    ({"charge.mos.mk.w": 0.55}, "charge.mos.mk.w: gives a dummy finger of 0.275 um, below the sg13_hv minimum"),
    ({"charge.mos.mk.w": 1.0, "charge.mos.mk.ng": 2}, "charge.mos.mk.w: gives a dummy finger of 0.25 um"),
    ({"charge.mos.mk": DELETE}, "charge.mos.mk: missing device table or size"),
    ({"charge.mos.mk.m": DELETE}, "charge.mos.mk: missing device table or size"),
    ({"charge.mos.ms.l": 0.44}, "charge.mos.ms.l: 0.44 um is below"),
    ({"charge.mos.md.ng": DELETE}, "charge.mos.md.ng: missing size"),
    ({"charge.mos.mzz": {"w": 1, "l": 1, "ng": 1, "m": 1}}, "charge.mos.mzz: unknown table, the template has no such device"),
    ({"charge.res.rx": {"w": 1, "l": 1, "b": 0}}, "charge.res: unknown table (allowed: design, mos, cap)"),
    ({"charge.design.gain": 2}, "charge.design.gain: unknown key"),
    ({"charge": DELETE}, "charge: missing table"),
])
def test_refuses_bad_charge_sizes(write_design, tmp_path, capsys, changes, message):
    out = tmp_path / "charge.spice"
    status, err = render(write_design(changes), out, capsys)
    assert status != 0
    assert message in err
    assert not out.exists()


# 0.6 um is the least switch width whose dummy keeps the least finger of 0.30 um
@pytest.mark.parametrize("width, dummy", [(0.6, "0.3u"), (0.59, None)])
def test_dummy_at_the_least_finger(write_design, tmp_path, capsys, width, dummy):
    out = tmp_path / "charge.spice"
    status, err = render(write_design({"charge.mos.mk.w": width}), out, capsys)
    if dummy is None:
        assert status != 0
        assert "charge.mos.mk.w: gives a dummy finger of 0.295 um" in err
    else:
        assert status == 0, err
        assert device_line(out.read_text(), "XMKDCH_DR")["w"] == dummy


def test_netlist_is_written_as_committed(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "sizer" / "templates", tmp_path / "sizer" / "templates")
    (tmp_path / "design").mkdir()
    shutil.copy(SIZES, tmp_path / "design" / "sizes.toml")
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "--cell", "charge"]) == 0, capsys.readouterr().err
    assert (tmp_path / "netlist" / "charge.spice").read_text() == NETLIST.read_text()


def test_cell_holds_kit_devices_at_rated_lengths():
    lines = [line for line in NETLIST.read_text().splitlines() if line and not line.startswith(("*", "."))]
    assert lines
    for line in lines:
        parts = line.split()
        assert parts[0].startswith("X"), line
        model = parts[3] if parts[3] == "cap_cmim" else parts[5]
        assert model in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"), line
        sizes = dict(part.split("=") for part in parts if "=" in part)
        if model == "sg13_hv_nmos":
            assert microns(sizes["l"]) >= 0.6, line
        elif model == "sg13_hv_pmos":
            assert microns(sizes["l"]) >= 0.5, line


# the cell at tt: every state of dir and swap steers each path into its own capacitor

# slots of 200 ns from 200 ns, a pulse of path a in even slots and of path b in odd ones, 50 ns
# into the slot. dir and swap change at the start of every second slot, and the charge that the
# line nodes carry over then is left out of the steps
STATES = [(1, 0), (1, 1), (0, 0), (0, 1)]
ROUTES = {(1, 0): ("ch_rd", "cl_rd"), (1, 1): ("cl_rd", "ch_rd"), (0, 0): ("ch_dr", "cl_dr"), (0, 1): ("cl_dr", "ch_dr")}
WIDTHS_NS = [50, 20, 30, 60, 40, 10, 25, 45]
NODES = ("ch_rd", "cl_rd", "ch_dr", "cl_dr")


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4g}n {value:g}" for time, value in points) + ")"


def level(changes, stop):
    """a PWL of 1 ns edges through (time in ns, logic level) changes"""
    points = [(0, changes[0][1] * VDD)]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + 1, value * VDD)]
    return pwl(points + [(stop, points[-1][1])])


def cell_deck(folder):
    stop = 2700
    pulses_a, pulses_b = [(0, 0)], [(0, 0)]
    for slot, width in enumerate(WIDTHS_NS):
        start = 250 + 200 * slot
        pulses = pulses_a if slot % 2 == 0 else pulses_b
        pulses += [(start - 0.5, 0), (start + 0.5, VDD), (start + width - 0.5, VDD), (start + width + 0.5, 0)]
    dir_changes = [(0, 1)] + [(200 + 400 * index, state[0]) for index, state in enumerate(STATES)][1:]
    swap_changes = [(0, 0)] + [(200 + 400 * index, state[1]) for index, state in enumerate(STATES)][1:]

    # then cmp with each dir, clear of the rd pair and pd
    dir_changes += [(1800, 1), (2000, 0), (2200, 1)]
    cmp_changes = [(0, 0), (1850, 1), (1950, 0), (2050, 1), (2150, 0)]
    clear_changes = [(0, 0), (2250, 1), (2450, 0)]
    pd_changes = [(0, 1), (100, 0), (2550, 1), (2650, 0)]
    samples = [240 + 200 * slot for slot in range(8)] + [390 + 200 * slot for slot in range(8)]
    samples += [1940, 2140, 2540, 2690]
    measures = "\n".join(f"meas tran v_{time}_{node} find v(xdut.{node}) at={time}n" for time in samples for node in NODES)
    measures += "\n" + "\n".join(f"meas tran v_{time}_{node} find v({node}) at={time}n"
                                 for time in (1940, 2140) for node in ("caph", "capl"))
    (folder / ".spiceinit").write_text("".join(f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "cell.sp").write_text(f"""* charge cell states
.lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt
.lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ
.include {NETLIST}
Vdd vdd 0 {VDD}
Vss vss 0 0
Iich_a 0 ich_a {CURRENT}
Iich_b 0 ich_b {CURRENT}
Vout_a out_a 0 {pwl(pulses_a + [(stop, 0)])}
Vout_b out_b 0 {pwl(pulses_b + [(stop, 0)])}
Vdir dir 0 {level(dir_changes, stop)}
Vswap swap 0 {level(swap_changes, stop)}
Vcmp cmp 0 {level(cmp_changes, stop)}
Vclear clear 0 {level(clear_changes, stop)}
Vpd pd 0 {level(pd_changes, stop)}
Ccaph caph 0 100f
Ccapl capl 0 100f
Xdut ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss charge
.control
set num_threads=1
option reltol=1e-4
save v(xdut.ch_rd) v(xdut.cl_rd) v(xdut.ch_dr) v(xdut.cl_dr) v(caph) v(capl)
tran 0.1n {stop}n 0 2n
{measures}
.endc
.end
""")
    return samples


@pytest.fixture(scope="module")
def cell_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("charge_cell")
    samples = cell_deck(folder)
    result = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(v_\w+)\s+=\s+(\S+)", log, re.M)}
    assert len(values) == len(samples) * len(NODES) + 4, log
    return values, log


def test_cell_steers_each_path_into_its_capacitor(cell_run):
    values, log = cell_run
    for slot, width in enumerate(WIDTHS_NS):
        state = STATES[slot // 2]
        target = ROUTES[state][slot % 2]
        before, after = 240 + 200 * slot, 390 + 200 * slot
        for node in NODES:
            step = values[f"v_{after}_{node}"] - values[f"v_{before}_{node}"]
            if node == target:
                assert step == pytest.approx(CURRENT * width * 1e-9 / CAPACITANCE, rel=0.1), (slot, node, log)
            else:
                assert abs(step) < 1e-3, (slot, node, step)


def test_cell_connects_and_clears_by_dir(cell_run):
    values, _ = cell_run

    # cmp puts the pair of the current dir on caph and capl
    for time, pair in ((1940, "rd"), (2140, "dr")):
        assert values[f"v_{time}_caph"] == pytest.approx(values[f"v_{time}_ch_{pair}"], abs=1e-3)
        assert values[f"v_{time}_capl"] == pytest.approx(values[f"v_{time}_cl_{pair}"], abs=1e-3)
        assert abs(values[f"v_{time}_ch_{pair}"] - values[f"v_{time}_cl_{pair}"]) > 0.05

    # clear with dir high empties the rd pair alone, and pd empties both
    for node in ("ch_rd", "cl_rd"):
        assert values[f"v_1940_{node}"] > 0.2
        assert abs(values[f"v_2540_{node}"]) < 1e-3
    for node in ("ch_dr", "cl_dr"):
        assert values[f"v_2540_{node}"] == pytest.approx(values[f"v_2140_{node}"], abs=1e-3)
        assert values[f"v_2540_{node}"] > 0.2
        assert abs(values[f"v_2690_{node}"]) < 1e-3


# the bench on the behavioural stand-in

def measured(figures):
    """the figures without cpu_s, which the bench prints whatever happened, for the ci log"""
    return {name: values for name, values in figures.items() if name != "cpu_s"}


def run_charge(folder, cell=None, bias=None, params=None, **knobs):
    instances = {"Xdut": {name: value for name, value in knobs.items()}}
    if bias:
        instances["Xbias"] = bias
    if not knobs:
        instances.pop("Xdut")
    return run_deck(folder, "charge.sp", cells={"charge": cell or STANDIN}, instances=instances, params=params)


def expected_figures(current_a, current_b, threshold=0.5, capacitance=CAPACITANCE, switch_h=0.0, switch_l=0.0,
                     dummy=0.0):
    """every figure of the bench on the stand-in, as printed"""
    edge = (1 - 2 * threshold) * 1e-9
    total_h, total_l = capacitance + switch_h + dummy, capacitance + switch_l + dummy
    slopes = [current_a / total_h, current_b / total_l, current_a / total_l, current_b / total_h]
    left_h, left_l = VDD * (dummy - switch_h) / total_h, VDD * (dummy - switch_l) / total_l
    bare_h = VDD * (dummy * HELD_DUMMY - switch_h) / total_h
    bare_l = VDD * (dummy * HELD_DUMMY - switch_l) / total_l

    # the top pair starts from what clear left, and path a fills ch_rd, path b cl_rd
    charge_h, charge_l = 2 * current_a * (TOP + edge), 2 * current_b * (TOP + edge)
    return {
        "slope_mv_ns": [sum(slopes) / 4 * 1e-6],
        "capacitor_slope_mv_ns": [slope * 1e-6 for slope in slopes],
        "edge_error_ps": [edge * 1e12] * 4,
        "top_loss_pct": [0.0, 0.0],
        "top_end_v": [left_h + charge_h / total_h, left_l + charge_l / total_l],
        "hold_drop_mv": [0.0, 0.0],
        "hold_change_mv": [0.0],
        "clear_left_mv": [value * 1e3 for value in (left_h, left_l, left_h, left_l)],
        "clear_left_without_dummy_mv": [value * 1e3 for value in (bare_h, bare_l, bare_h, bare_l)],
        "clear_difference_mv": [(left_h - left_l) * 1e3] * 2,
        "clear_difference_without_dummy_mv": [(bare_h - bare_l) * 1e3] * 2,
    }


TOLERANCE = {"slope_mv_ns": 1e-4, "capacitor_slope_mv_ns": 1e-4, "edge_error_ps": 0.1, "top_loss_pct": 1e-3,
             "top_end_v": 2e-5, "hold_drop_mv": 2e-4, "hold_change_mv": 2e-4, "clear_left_mv": 2e-4,
             "clear_left_without_dummy_mv": 2e-4, "clear_difference_mv": 2e-4,
             "clear_difference_without_dummy_mv": 2e-4}


# unequal path currents and switch charges, in both orders, so that every figure lands on its
# own capacitor
@pytest.mark.parametrize("current_a, current_b, switch_h, switch_l, threshold", [
    (6e-6, 6.6e-6, 2e-15, 3e-15, 0.4),
    (6.6e-6, 6e-6, 3e-15, 2e-15, 0.6),
])
def test_bench_against_standin(tmp_path, current_a, current_b, switch_h, switch_l, threshold):
    figures, log = run_charge(tmp_path, bias={"ich_a": current_a, "ich_b": current_b}, threshold=threshold,
                              c="1.1p", switch_h=switch_h, switch_l=switch_l, dummy="1.5f")
    expected = expected_figures(current_a, current_b, threshold, 1.1e-12, switch_h, switch_l, 1.5e-15)
    for name, values in expected.items():
        assert figures.get(name) == pytest.approx(values, abs=TOLERANCE[name]), (name, log)
    assert len(figures["cpu_s"]) == 1 and figures["cpu_s"][0] >= 0, log


@pytest.mark.parametrize("leak_h, leak_l", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_hold_against_standin(tmp_path, leak_h, leak_l):
    figures, log = run_charge(tmp_path, leak_h=leak_h, leak_l=leak_l)
    drop_h, drop_l = leak_h * 20e-6 / CAPACITANCE * 1e3, leak_l * 20e-6 / CAPACITANCE * 1e3
    assert figures["hold_drop_mv"] == pytest.approx([drop_h, drop_l], abs=2e-4), log
    assert figures["hold_change_mv"] == pytest.approx([drop_l - drop_h], abs=2e-4), log


def top_loss_pct(loss, knee=1.5):
    """loss of the second top pulse when the current falls by loss per volt above knee"""
    first = CURRENT * TOP / CAPACITANCE
    below = (knee - first) * CAPACITANCE / CURRENT
    end = knee + (1 - math.exp(-loss * CURRENT * (TOP - below) / CAPACITANCE)) / loss
    return (1 - (end - first) / first) * 100


def loss_for(target_pct):
    low, high = 1e-4, 1.0
    for _ in range(80):
        middle = (low + high) / 2
        if top_loss_pct(middle) < target_pct:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("target", [1.02, 0.98])
def test_top_loss_at_limit(tmp_path, target):
    loss = loss_for(target)
    figures, log = run_charge(tmp_path, loss=f"{loss:.9g}", knee=1.5)
    assert figures["top_loss_pct"] == pytest.approx([target] * 2, abs=5e-3), log
    assert all((value > 1.0) == (target > 1.0) for value in figures["top_loss_pct"]), log


@pytest.mark.parametrize("end", [1.749, 1.751])
def test_top_end_at_limit(tmp_path, end):
    capacitance = 2 * CURRENT * TOP / end
    figures, log = run_charge(tmp_path, c=f"{capacitance:.9g}", params={"vdd": 3.0})
    assert figures["top_end_v"] == pytest.approx([end] * 2, abs=2e-5), log
    assert all((value >= 1.75) == (end >= 1.75) for value in figures["top_end_v"]), log


# a step out of proportion to its width: the short pulse of path a into ch_dr cut by 7.6 or 7.4 ns,
# or the long one cut by 18.5 or 17.5 ns, sets the ratio of the two slopes just past or inside
# 0.75 and 1.25
@pytest.mark.parametrize("start, cut, printed", [(500, 7.6, False), (500, 7.4, True),
                                                 (900, 18.5, False), (900, 17.5, True)])
def test_step_ratio_at_limit(tmp_path, start, cut, printed):
    end = start + (SHORT if start == 500 else LONG) * 1e9
    figures, log = run_charge(tmp_path, mute_a_from=f"{end - cut}n", mute_a_to=f"{end + 5}n")
    message = "charge: the charge of ch_dr does not follow the pulse width"
    if printed:
        assert "slope_mv_ns" in figures, log
        assert message not in log, log
    else:
        assert not measured(figures), log
        assert message in log, log


# path a fills ch_rd and path b cl_rd with two pulses each. either step cut to 0.49 of the
# other is a missing pulse, 0.51 is a loss
@pytest.mark.parametrize("path, start, share, printed", [("a", 3300, 0.49, False), ("a", 3300, 0.51, True),
                                                         ("b", 2900, 0.49, False), ("b", 2900, 0.51, True)])
def test_top_step_at_limit(tmp_path, path, start, share, printed):
    cut = start + share * TOP * 1e9
    figures, log = run_charge(tmp_path, **{f"mute_{path}_from": f"{cut}n", f"mute_{path}_to": f"{start + 200}n"})
    node, index = ("ch_rd", 0) if path == "a" else ("cl_rd", 1)
    message = f"charge: a pulse of the top pair into {node} is missing"
    if printed:
        loss = (1 - share) * 100 if start == 3300 else (1 - 1 / share) * 100
        assert figures["top_loss_pct"][index] == pytest.approx(loss, abs=0.05), log
        assert message not in log, log
    else:
        assert not measured(figures), log
        assert message in log, log


# the held pair must start above 0.2 V: path a charges ch_dr for 33 or 34 ns, 198 or 204 mV
@pytest.mark.parametrize("charged, printed", [(33, False), (34, True)])
def test_hold_start_at_limit(tmp_path, charged, printed):
    figures, log = run_charge(tmp_path, mute_a_from=f"{3700 + charged}n", mute_a_to="3900n")
    message = "charge: ch_dr holds no charge"
    if printed:
        assert figures["hold_drop_mv"] == pytest.approx([0.0, 0.0], abs=2e-4), log
        assert message not in log, log
    else:
        assert not measured(figures), log
        assert message in log, log


def switch_for(left):
    """switch coupling that leaves left volts on a 1 pF capacitor with a dummy of the same coupling"""
    return left * CAPACITANCE / (VDD - 2 * left)


# a voltage left after clear beyond 50 mV is a capacitor that clear did not empty
@pytest.mark.parametrize("left, with_dummy, printed", [(0.0505, False, False), (0.0495, False, True),
                                                       (0.0505, True, False), (0.0495, True, True)])
def test_clear_left_at_limit(tmp_path, left, with_dummy, printed):
    if with_dummy:
        dummy = left * CAPACITANCE / (VDD - left)
        knobs = {"dummy": f"{dummy:.9g}"}
        message = "charge: ch_dr is not cleared\n"
    else:
        switch = switch_for(left)
        knobs = {"switch_h": f"{switch:.9g}", "switch_l": f"{switch:.9g}", "dummy": f"{switch:.9g}"}
        message = "charge: ch_dr is not cleared without the dummies"
    figures, log = run_charge(tmp_path, **knobs)
    if printed:
        name = "clear_left_mv" if with_dummy else "clear_left_without_dummy_mv"
        sign = 1 if with_dummy else -1
        assert figures[name] == pytest.approx([sign * left * 1e3] * 4, abs=0.01), log
        assert message not in log, log
    else:
        assert not measured(figures), log
        assert message in log, log


@pytest.mark.parametrize("knobs, message", [
    ({"mute_a_from": "490n", "mute_a_to": "540n"}, "charge: the charge of ch_dr does not follow the pulse width"),
    ({"mute_b_from": "2090n", "mute_b_to": "2200n"}, "charge: the charge of ch_rd does not follow the pulse width"),
    ({"mute_b_from": "2890n", "mute_b_to": "3100n"}, "charge: a pulse of the top pair into cl_rd is missing"),
    ({"mute_a_from": "3290n", "mute_a_to": "3500n"}, "charge: a pulse of the top pair into ch_rd is missing"),
    ({"mute_b_from": "3690n", "mute_b_to": "3900n"}, "charge: cl_dr holds no charge"),
    ({"stop_at": "2u"}, "charge: the transient without the dummies stopped at"),
    ({"stop_at": "10u"}, "charge: the transient stopped at"),
], ids=["short_pulse", "long_pulse", "first_top_pulse", "last_top_pulse", "hold_pulse", "stopped_without_dummies",
        "stopped"])
def test_missing_pulse_or_stopped_run_prints_nothing(tmp_path, knobs, message):
    figures, log = run_charge(tmp_path, **knobs)
    assert not measured(figures), log
    assert message in log, log


@pytest.mark.parametrize("old, new", [(None, None), ("Bch_rd vss ch_rd I =", "Bch_rd vss ch_rd I"),
                                      ("Cch_dr ch_dr vss {c}", "Cch_dr ch_dr vss {c")])
def test_missing_or_garbled_cell_prints_nothing(tmp_path, old, new):
    if old is None:
        cell = tmp_path / "missing.spice"
    else:
        text = STANDIN.read_text()
        assert old in text
        cell = tmp_path / "garbled.spice"
        cell.write_text(text.replace(old, new))
    figures, log = run_charge(tmp_path, cell=cell)
    assert not measured(figures), log
