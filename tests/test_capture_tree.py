import importlib.util
from pathlib import Path

import pytest

from homingtimer import capture_tree, flow_report

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/flow"
PS = 1e-12


def test_read_known_table():
    table = capture_tree.read(f"{CASES}/capture_tree_good.csv")
    assert table["slow"]["sample1"] == (-20.0, 0.0)
    assert table["fast"]["dc"] == (220.0, 240.0)
    assert table["slow"]["counter"] == (330.0, 360.0)


def test_skew_at_each_corner():
    table = capture_tree.read(f"{CASES}/capture_tree_good.csv")
    assert capture_tree.skew_at(table, "ss_cold") == pytest.approx([20 * PS, -10 * PS, 50 * PS])
    assert capture_tree.skew_at(table, "ff_hot") == pytest.approx([4 * PS, -6 * PS, 18 * PS])
    assert capture_tree.skew_at(table, "tt") == pytest.approx([12 * PS, -8 * PS, 34 * PS])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("fast,sample2,16.0,20.0\n", ""),
    lambda text: text.replace("fast,counter,120.0,135.0\n", ""),
    lambda text: text.replace("slow,sample0,10.0,30.0", "slow,sample0,ten,30.0"),
    lambda text: text.replace("slow,sample0,10.0,30.0", "slow,sample0,30.0,10.0"),
    lambda text: text + "slow,dc,1.0,2.0\n",
    lambda text: text.replace("skew_min_ps", "low"),
])
def test_garbled_table_fails(tmp_path, edit):
    text = open(f"{CASES}/capture_tree_good.csv").read()
    path = tmp_path / "tree.csv"
    path.write_text(edit(text))
    with pytest.raises(capture_tree.TreeError):
        capture_tree.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(capture_tree.TreeError):
        capture_tree.read(tmp_path / "none.csv")


# Comparison of the routed skews with the committed table
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def good_table():
    return capture_tree.read(f"{CASES}/capture_tree_good.csv")


def shifted(table, corner, name, low=0.0, high=0.0):
    copy = {key: dict(rows) for key, rows in table.items()}
    old_low, old_high = copy[corner][name]
    copy[corner][name] = (old_low + low, old_high + high)
    return copy


def test_equal_tables_agree():
    assert capture_tree.differences(good_table(), good_table(), 1.0) == []


@pytest.mark.parametrize("offset", [1.5, -1.5])
def test_row_off_by_more_than_tolerance_fails(offset):
    routed = shifted(good_table(), "slow", "sample1", offset, offset)
    found = capture_tree.differences(good_table(), routed, 1.0)
    assert len(found) == 2
    assert all(line.startswith("slow sample1 ") for line in found)


@pytest.mark.parametrize("offset", [0.5, -0.5, 1.0])
def test_row_within_tolerance_passes(offset):
    routed = shifted(good_table(), "fast", "counter", offset, offset)
    assert capture_tree.differences(good_table(), routed, 1.0) == []


def test_min_column_caught_in_both_orders():
    routed = shifted(good_table(), "slow", "sample1", low=2.0)
    assert capture_tree.differences(good_table(), routed, 1.0) == [
        "slow sample1 skew_min_ps: routed -18.0 ps, committed -20.0 ps"]
    assert capture_tree.differences(routed, good_table(), 1.0) == [
        "slow sample1 skew_min_ps: routed -20.0 ps, committed -18.0 ps"]


def test_max_column_caught_in_both_orders():
    routed = shifted(good_table(), "fast", "dc", high=-3.0)
    assert capture_tree.differences(good_table(), routed, 1.0) == [
        "fast dc skew_max_ps: routed 237.0 ps, committed 240.0 ps"]
    assert capture_tree.differences(routed, good_table(), 1.0) == [
        "fast dc skew_max_ps: routed 240.0 ps, committed 237.0 ps"]


@pytest.mark.parametrize("side", ["committed", "routed"])
def test_missing_row_fails(side):
    short = good_table()
    del short["fast"]["sample2"]
    tables = (short, good_table()) if side == "committed" else (good_table(), short)
    assert capture_tree.differences(*tables, 1.0) == [
        f"fast sample2: missing from the {side} table, the other has 16.0 to 20.0 ps"]


def test_extra_row_fails():
    extra = good_table()
    extra["slow"]["sample3"] = (1.0, 2.0)
    assert capture_tree.differences(good_table(), extra, 1.0) == [
        "slow sample3: missing from the committed table, the other has 1.0 to 2.0 ps"]


def test_negative_tolerance_fails():
    with pytest.raises(capture_tree.TreeError):
        capture_tree.differences(good_table(), good_table(), -1.0)


def routed_text(table):
    figures = {}
    for corner in capture_tree.CORNERS:
        keys = [f"capture_skew_s{index}_{corner}" for index in range(3)]
        keys += [f"counter_dc_{corner}", f"counter_output_{corner}"]
        for key, name in zip(keys, capture_tree.ROWS):
            figures[f"{key}_min_ps"], figures[f"{key}_ps"] = table[corner][name]
    return flow_report.capture_table(figures, "benches/flow.py --write")


def test_flow_bench_passes_its_own_table(tmp_path):
    path = tmp_path / "capture_tree.csv"
    path.write_text(routed_text(good_table()))
    assert flow_bench.stale_rows(routed_text(good_table()), path) == []


def test_flow_bench_names_a_moved_row(tmp_path):
    path = tmp_path / "capture_tree.csv"
    path.write_text(routed_text(good_table()))
    routed = shifted(good_table(), "slow", "sample0", 1.5, 0.0)
    assert flow_bench.stale_rows(routed_text(routed), path) == [
        "slow sample0 skew_min_ps: routed 11.5 ps, committed 10.0 ps"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("slow,sample0,10.0,30.0", "slow,sample0,ten,30.0"),
    lambda text: text.replace("fast,dc,220.0,240.0\n", ""),
    lambda text: "",
])
def test_flow_bench_fails_on_garbled_committed_table(tmp_path, edit):
    path = tmp_path / "capture_tree.csv"
    path.write_text(edit(open(f"{CASES}/capture_tree_good.csv").read()))
    with pytest.raises(capture_tree.TreeError):
        flow_bench.stale_rows(routed_text(good_table()), path)


def test_flow_bench_fails_without_committed_table(tmp_path):
    with pytest.raises(capture_tree.TreeError):
        flow_bench.stale_rows(routed_text(good_table()), tmp_path / "none.csv")
