import pytest

from homingtimer import capture_tree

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
