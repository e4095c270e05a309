"""layout/centroid.py on synthetic layouts written by tests/cases/centroid_gds.py (the ota's pair),
centroid_bias_gds.py (the bias core) and centroid_fbnet_gds.py (fbnet's resistor array).

Both run under $PYTHON_EXE (the Python with the klayout module), as subprocesses,
so these tests run under any python3; a missing $PYTHON_EXE is a failure.
"""
import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run(*arguments):
    assert Path(PYTHON_EXE).is_file(), f"no {PYTHON_EXE}: set PYTHON_EXE to a Python with klayout"
    return subprocess.run([PYTHON_EXE, *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def check(gds):
    result = run(ROOT / "layout" / "centroid.py", gds)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("centroid")
    result = run(CASES / "centroid_gds.py", out)
    assert result.returncode == 0, result.stderr
    return out


def assert_fails(result, words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "centroid:" in lines[0] and words in lines[0], result.stderr


@pytest.mark.parametrize("case", ["good", "rotated"])
def test_common_centroid_passes(cases, case):
    result, figures = check(cases / f"{case}.gds")
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("centroid: pass")
    assert figures["centroid_dx_um"] == 0 and figures["centroid_dy_um"] == 0
    assert figures["spread_dx_um"] == 0 and figures["spread_dy_um"] == 0
    assert figures["pair_gates_vip"] == 12 and figures["pair_gates_vin"] == 12
    assert figures["tail_gates"] == 4 and figures["tail_area_um2"] == 80
    assert figures["tail_left_frac"] == 0.5 and figures["tail_imbalance_um"] == 0
    assert figures["pair_rows"] == 2 and figures["pair_dummies"] == 4
    assert figures["rows_missing_dummy"] == 0 and figures["placement_failures"] == 0
    assert figures["rows_along_x"] == (1 if case == "good" else 0)
    # the pair's axis: group centres 3.5, 13.5, 23.5, 33.5 um; rows at y 2.5 and 12.5 um
    axis = (figures["pair_centroid_x_um"], figures["pair_centroid_y_um"])
    assert axis == ((18.5, 7.5) if case == "good" else (-7.5, 18.5))


def test_resistor_and_mim_do_not_join_nets(cases):
    # a poly resistor's body and a MIM's top plate are not wires: the dummy's gate net is VSS alone
    result, figures = check(cases / "passives.gds")
    assert result.returncode == 0, result.stderr
    assert "# row2: 1xD(VSS) B3 A6 B3 1xD(VSS)" in result.stdout, result.stdout
    assert "rnode" not in result.stdout and "mimtop" not in result.stdout


@pytest.mark.parametrize("case", ["swap_top", "swap_bottom"])
def test_swapped_group_fails(cases, case):
    # A and B groups 10 um apart trade places: the centroids part by 10 um x 2 / 4 groups
    result, figures = check(cases / f"{case}.gds")
    assert_fails(result, "VIP/VIN centroids 5.000 um apart")
    assert abs(figures["centroid_dx_um"]) == 5 and figures["centroid_dy_um"] == 0


def test_rows_in_the_same_order_fail(cases):
    # A B B A over A B B A: centroids coincide, but A lies outside and B inside
    result, figures = check(cases / "bottom_abba.gds")
    assert_fails(result, "spread in x")
    assert figures["centroid_dx_um"] == 0 and figures["spread_dx_um"] > 5


def test_tail_on_one_side_fails(cases):
    result, figures = check(cases / "tail_one_side.gds")
    assert_fails(result, "tail centroid")
    assert figures["tail_left_frac"] == 1 and figures["tail_imbalance_um"] == -22


def test_row_without_end_dummy_fails(cases):
    result, figures = check(cases / "no_dummy.gds")
    assert_fails(result, "no end dummy at row2_right")
    assert figures["pair_dummies"] == 3 and figures["row2_dummies_right"] == 0
    assert figures["placement_failures"] == 1


def test_missing_file_fails(tmp_path):
    result, figures = check(tmp_path / "ota.gds")
    assert_fails(result, "no such file")
    assert not figures


def test_garbled_files_fail(tmp_path, cases):
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(4).randbytes(4096))
    text = tmp_path / "text.gds"
    text.write_text("VIP VIN tail\n")
    cut = tmp_path / "cut.gds"  # a GDS header with the rest cut off
    cut.write_bytes((cases / "good.gds").read_bytes()[:300])
    for path in (noise, text, cut):
        result, figures = check(path)
        assert_fails(result, "cannot decide")
        assert not figures


def test_no_vip_label_fails(cases):
    result, figures = check(cases / "no_vip_label.gds")
    assert_fails(result, "no VIP label")
    assert not figures


def test_no_tail_fails(cases):
    result, figures = check(cases / "no_tail.gds")
    assert_fails(result, "no tail gate")
    assert not figures


# ---- the bias core (--check bias) on tests/cases/centroid_bias_gds.py's rows

def check_bias(gds):
    result = run(ROOT / "layout" / "centroid.py", gds, "--check", "bias")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def bias_cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("centroid_bias")
    result = run(CASES / "centroid_bias_gds.py", out)
    assert result.returncode == 0, result.stderr
    return out


def test_bias_core_passes(bias_cases):
    result, figures = check_bias(bias_cases / "bias_good.gds")
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("centroid: pass")
    # one XMN1 finger and four XMN2 fingers of 2 x 5 um; the sink on VN is no part of the core
    assert figures["core_gates_xmn1"] == 1 and figures["core_gates_xmn2"] == 4
    assert figures["core_area_xmn1_um2"] == 10 and figures["core_area_xmn2_um2"] == 40
    assert figures["core_ratio"] == 4
    # fingers at 2 | 7 10 | 15 | 20 23 | 28 um: both centroids at x = 15 um
    assert figures["core_centroid_x_um"] == 15 and figures["core_dx_um"] == 0 and figures["core_dy_um"] == 0
    assert figures["core_rows"] == 1 and figures["core_dummies"] == 2
    assert figures["rows_along_x"] == 1 and figures["placement_failures"] == 0
    assert "# row1: 1xD(VSS) XMN2 XMN2 XMN1 XMN2 XMN2 1xD(VSS)" in result.stdout, result.stdout


def test_bias_core_swap_fails(bias_cases):
    # D 2 2 1 D: XMN2's fingers at 7 10 15 18 (12.5 um), XMN1's at 23 um
    result, figures = check_bias(bias_cases / "bias_swap.gds")
    assert_fails(result, "XMN1/XMN2 centroids 10.500 um apart")
    assert figures["core_dx_um"] == -10.5 and figures["core_ratio"] == 4


def test_bias_core_ratio_fails(bias_cases):
    result, figures = check_bias(bias_cases / "bias_ratio.gds")
    assert_fails(result, "XMN2/XMN1 gate area 3.6364, not 4 +- 1%")
    assert figures["core_area_xmn1_um2"] == 11


def test_bias_core_without_end_dummy_fails(bias_cases):
    result, figures = check_bias(bias_cases / "bias_no_dummy.gds")
    assert_fails(result, "no end dummy at row1_right")
    assert figures["core_dummies"] == 1 and figures["core_dx_um"] == 0


def test_bias_core_without_b_label_cannot_decide(bias_cases):
    result, figures = check_bias(bias_cases / "bias_no_b_label.gds")
    assert_fails(result, "no B label")
    assert not figures


def test_bias_check_on_the_pair_layout_cannot_decide(cases):
    result, figures = check_bias(cases / "good.gds")
    assert_fails(result, "cannot decide")
    assert not figures


# ---- fbnet's resistor array (--check fbnet) on tests/cases/centroid_fbnet_gds.py's arrays

def check_fbnet(gds):
    result = run(ROOT / "layout" / "centroid.py", gds, "--check", "fbnet")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def fbnet_cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("centroid_fbnet")
    result = run(CASES / "centroid_fbnet_gds.py", out)
    assert result.returncode == 0, result.stderr
    return out


def test_fbnet_array_passes(fbnet_cases):
    result, figures = check_fbnet(fbnet_cases / "fb_good.gds")
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("centroid: pass")
    # 2 x 32 half units and a dummy at each end of both rows; every group of a side at the
    # middle of its sixteen columns, x = -+(16 - 8) * 2 um, y = 0
    assert figures["fb_pieces"] == 68 and figures["fb_units"] == 64 and figures["fb_dummies"] == 4
    assert figures["fb_rows"] == 2 and figures["fb_row1_pieces"] == 34 and figures["fb_row2_pieces"] == 34
    assert figures["fb_P_rin_x_um"] == -16 and figures["fb_N_rin_x_um"] == 16
    assert figures["fb_P_rin_y_um"] == 0 and figures["fb_N_rin_y_um"] == 0
    for side in "PN":
        for group in ("g1", "g2", "g4", "g8", "worst"):
            assert figures[f"fb_{side}_{group}_off_um"] == 0
    assert figures["fb_axis_vertical"] == 1 and figures["fb_axis_x_um"] == 0
    assert figures["fb_mirror_worst_um"] == 0 and figures["fb_mirror_unmatched"] == 0
    assert figures["rows_missing_dummy"] == 0 and figures["placement_failures"] == 0
    assert ("# row1: D P8 P4 P8 P8 P4 P8 P2 PR P1 P2 P8 P4 P8 P8 P4 P8 "
            "N8 N4 N8 N8 N4 N8 N2 N1 NR N2 N8 N4 N8 N8 N4 N8 D") in result.stdout, result.stdout


@pytest.mark.parametrize("case, side, other", [("fb_swap_p", "P", "N"), ("fb_swap_n", "N", "P")])
def test_fbnet_swapped_units_fail_on_their_side(fbnet_cases, case, side, other):
    # a gain-8 and a gain-4 unit trade columns 3 and 4 on one side: the gain-4 path's
    # centroid moves by 2 um / 4 units, the gain-8 path's by 2 um / 8; the worst is that side's
    result, figures = check_fbnet(fbnet_cases / f"{case}.gds")
    assert_fails(result, f"side {side}: g4's centroid 0.500 um from Rin's > 0.1 um")
    assert figures[f"fb_{side}_g4_off_um"] == 0.5 and figures[f"fb_{side}_g8_off_um"] == 0.25
    assert figures[f"fb_{side}_worst_off_um"] == 0.5 and figures[f"fb_{other}_worst_off_um"] == 0
    assert figures["fb_mirror_worst_um"] == 0.5 and figures["fb_mirror_unmatched"] == 4
    assert figures["placement_failures"] == 4


def test_fbnet_worst_is_the_first_path(fbnet_cases):
    # Rin and the gain-1 path each drawn straight in one column: Rin's centroid one column
    # out, the gain-1 path's one column the other way: 2 um, the worst, examined first
    result, figures = check_fbnet(fbnet_cases / "fb_straight_x.gds")
    assert_fails(result, "side P: g1's centroid 2.000 um from Rin's")
    for side in "PN":
        assert figures[f"fb_{side}_g1_off_um"] == 2 and figures[f"fb_{side}_g8_off_um"] == 1
        assert figures[f"fb_{side}_worst_off_um"] == 2
    assert figures["fb_P_rin_x_um"] == -15 and figures["fb_mirror_unmatched"] == 0


def test_fbnet_sides_not_mirrored_fail(fbnet_cases):
    # side N on a centroid of its own, in another order: every centroid passes, 16 half
    # units of side P find no mirror image of their own path on side N
    result, figures = check_fbnet(fbnet_cases / "fb_not_mirrored.gds")
    assert_fails(result, "sides not mirrored: 16 half units")
    assert figures["fb_N_worst_off_um"] == 0 and figures["fb_mirror_worst_um"] == 0
    assert figures["fb_mirror_unmatched"] == 16


def test_fbnet_row_without_end_dummy_fails(fbnet_cases):
    result, figures = check_fbnet(fbnet_cases / "fb_no_dummy.gds")
    assert_fails(result, "no end dummy at row2_end")
    assert figures["fb_dummies"] == 3 and figures["rows_missing_dummy"] == 1
    assert figures["fb_row2_pieces"] == 33 and figures["fb_P_worst_off_um"] == 0


def test_fbnet_without_inn_label_cannot_decide(fbnet_cases):
    result, figures = check_fbnet(fbnet_cases / "fb_no_inn_label.gds")
    assert_fails(result, "no INN label")
    assert not figures


def test_fbnet_garbled_files_fail(tmp_path, fbnet_cases):
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(7).randbytes(4096))
    text = tmp_path / "text.gds"
    text.write_text("INP INN VOP VON\n")
    cut = tmp_path / "cut.gds"  # a GDS header with the rest cut off
    cut.write_bytes((fbnet_cases / "fb_good.gds").read_bytes()[:300])
    for path in (noise, text, cut, tmp_path / "missing.gds"):
        result, figures = check_fbnet(path)
        assert_fails(result, "cannot decide")
        assert not figures


def test_fbnet_check_on_the_pair_layout_cannot_decide(cases):
    result, figures = check_fbnet(cases / "good.gds")
    assert_fails(result, "cannot decide")
    assert not figures
