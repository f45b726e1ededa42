import pytest

from urbane.prims import capcc
from urbane.study import reorder


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    cell = capcc("40f", "a:4,b:4", name="small")
    return cell, cell.write(folder)


def test_swap_moves_only_the_storage_order(small, tmp_path):
    cell, paths = small
    target = tmp_path / "swapped.gds"
    first, second = reorder.swap_mirror_pair(paths["gds"], target, cell.info["sites"], cell="small")
    before = reorder.capm_order(paths["gds"], "small")
    after = reorder.capm_order(target, "small")
    assert after != before
    assert sorted(after, key=str) == sorted(before, key=str)
    assert after[first] == before[second] and after[second] == before[first]


def test_swap_refuses_a_site_map_of_another_array(small, tmp_path):
    cell, paths = small
    with pytest.raises(ValueError, match="site map"):
        reorder.swap_mirror_pair(paths["gds"], tmp_path / "x.gds", cell.info["sites"][1:], cell="small")


def test_swap_refuses_an_array_without_mirrored_a_and_b(small, tmp_path):
    cell, paths = small
    sites = [["dummy" if label == "b" else label for label in row] for row in cell.info["sites"]]
    with pytest.raises(ValueError, match="mirror image"):
        reorder.swap_mirror_pair(paths["gds"], tmp_path / "x.gds", sites, cell="small")


def test_instance_swap_exchanges_an_a_line_and_a_b_line(small, tmp_path):
    cell, paths = small
    target = tmp_path / "swapped.spice"
    reorder.swap_instances(paths["spice"], target)
    before = paths["spice"].read_text().splitlines()
    after = target.read_text().splitlines()
    changed = [k for k, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 2
    assert sorted(after[k].split()[2] for k in changed) == ["A", "B"]


def test_instance_swap_needs_both_groups(small, tmp_path):
    _, paths = small
    with pytest.raises(ValueError, match="no cap_mim unit on net C"):
        reorder.swap_instances(paths["spice"], tmp_path / "x.spice", "A", "C")


def test_missing_cell_fails(small):
    _, paths = small
    with pytest.raises(ValueError, match="no cell"):
        reorder.capm_order(paths["gds"], "nothing")
