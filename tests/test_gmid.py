import numpy as np
import pytest

from urbane import sizing, spice
from urbane.sizing import gmid
from urbane.sizing import Table

def synthetic(reverse=(), peak_vgs=0.6, narrow=1.0):
    """A table whose gm/ID is a known bump over VGS: least 2 at 3.0 V, greatest 20 at peak_vgs.

    A finger of 1 um carries `narrow` times the current per um of a finger of 2 um.
    """
    l = np.array([0.5, 1.0])
    widths = np.array([1.0, 2.0])
    vsb = np.array([0.0, 0.5])
    vds = np.array([0.1, 1.0, 3.0])
    vgs = np.round(np.arange(0.0, 3.0001, 0.025), 4)
    ratio = np.where(vgs <= peak_vgs, 20.0 - 5.0 * (peak_vgs - vgs), 20.0 - 18.0 * (vgs - peak_vgs) / (3.0 - peak_vgs))
    log_id = np.cumsum(ratio) * 0.025 - 25
    shape = (len(l), len(widths), len(vsb), len(vds), len(vgs))
    current = np.broadcast_to(np.exp(log_id), shape).copy()
    for k, length in enumerate(l):
        for j, width in enumerate(widths):
            current[k, j] *= width / length * (narrow if width == 1.0 else 1.0)
    data = {"id": current, "gm": current * np.broadcast_to(ratio, shape)}
    for name in ("gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd"):
        data[name] = np.full(shape, 1e-6)
    axes = {"l": l, "w": widths, "vsb": vsb, "vds": vds, "vgs": vgs}
    for name in reverse:
        position = "l w vsb vds vgs".split().index(name)
        axes[name] = axes[name][::-1]
        data = {key: np.flip(value, axis=position) for key, value in data.items()}
    return Table("nfet_g5v0d10v5", "tt", axes["l"], axes["w"], axes["vsb"], axes["vds"], axes["vgs"], data)


# least and greatest gm/ID

@pytest.mark.parametrize("reverse", [(), ("vgs",), ("vds", "vsb"), ("l", "w", "vsb", "vds", "vgs")])
def test_least_and_greatest_gm_id_in_either_order(reverse):
    least, greatest = synthetic(reverse).gm_id_range(1.0, 1.0, 0.0)
    assert least == pytest.approx(2.0, rel=1e-3)
    assert greatest == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("peak", [0.4, 1.2])
def test_greatest_gm_id_follows_its_peak_either_way_round(peak):
    forward = synthetic((), peak)
    backward = synthetic(("vgs",), peak)
    assert forward.gm_id_range(0.5, 0.1, 0.5) == pytest.approx(backward.gm_id_range(0.5, 0.1, 0.5))
    size = forward.size(10.0, 1e-6, 0.5, 0.1, 0.5)
    assert size.vgs > peak
    assert backward.size(10.0, 1e-6, 0.5, 0.1, 0.5).vgs == pytest.approx(size.vgs)


# body effect between grid lines

def body_effect_table(factor):
    """The synthetic table with its current and gm scaled by `factor` at the second VSB line."""
    table = synthetic()
    for name in ("id", "gm"):
        table.data[name][:, :, 1] *= factor
    return table


@pytest.mark.parametrize("factor", [6.0, 1 / 6.0])
def test_gm_id_between_two_vsb_lines_keeps_the_grid_ratio(factor):
    # in weak inversion ID and gm change by several times between VSB lines while gm/ID does not
    table = body_effect_table(factor)
    for vgs in (0.3, 0.6, 1.5):
        point = table.at(1.0, vgs, 1.0, 0.25)
        grid = table.at(1.0, vgs, 1.0, 0.0)
        assert point.gm_id == pytest.approx(grid.gm_id, rel=1e-9)
        assert point.id == pytest.approx(grid.id * factor ** 0.5, rel=1e-9)


def test_sizing_between_two_vsb_lines_lands_on_the_asked_gm_id():
    table = body_effect_table(6.0)
    point = table.size(15.0, 1e-6, 1.0, 1.0, 0.25)
    assert point.gm_id == pytest.approx(15.0, rel=1e-6)
    assert point.id == pytest.approx(1e-6, rel=1e-9)


# finger width

def test_width_between_two_swept_fingers_is_interpolated_in_log_width():
    table = synthetic(narrow=2.0)
    wide = table.at(1.0, 1.5, 1.0, 0.0, finger=2.0)
    narrow = table.at(1.0, 1.5, 1.0, 0.0, finger=1.0)
    middle = table.at(1.0, 1.5, 1.0, 0.0, finger=2 ** 0.5)
    assert narrow.id / 1.0 == pytest.approx(2 * wide.id / 2.0, rel=1e-9)
    assert middle.id / 2 ** 0.5 == pytest.approx(2 ** 0.5 * wide.id / 2.0, rel=1e-6)


def test_narrow_fingers_need_less_width_when_they_carry_more_per_um():
    table = synthetic(narrow=2.0)
    assert table.size(10.0, 1e-6, 1.0, 1.0, 0.0, finger=1.0).w == pytest.approx(
        table.size(10.0, 1e-6, 1.0, 1.0, 0.0, finger=2.0).w / 2, rel=1e-6)


def test_total_width_in_fingers_scales_the_current():
    table = synthetic()
    one = table.at(1.0, 1.5, 1.0, 0.0, w=2.0, finger=2.0)
    four = table.at(1.0, 1.5, 1.0, 0.0, w=8.0, finger=2.0)
    assert four.id == pytest.approx(4 * one.id, rel=1e-9)


def test_size_scales_width_to_the_current():
    table = synthetic()
    one = table.size(10.0, 1e-6, 1.0, 1.0, 0.0)
    two = table.size(10.0, 2e-6, 1.0, 1.0, 0.0)
    assert two.w == pytest.approx(2 * one.w, rel=1e-9)
    assert one.gm_id == pytest.approx(10.0, rel=1e-3)
    assert one.id == pytest.approx(1e-6, rel=1e-9)


# requests outside the table

@pytest.mark.parametrize("call, words", [
    (lambda t: t.size(10.0, 1e-6, 0.75, 1.0, 0.0), "not a swept length"),
    (lambda t: t.size(10.0, 1e-6, 1.0, 3.01, 0.0), "VDS = 3.01"),
    (lambda t: t.size(10.0, 1e-6, 1.0, 0.05, 0.0), "VDS = 0.05"),
    (lambda t: t.size(10.0, 1e-6, 1.0, 1.0, 0.51), "VSB = 0.51"),
    (lambda t: t.size(10.0, 1e-6, 1.0, 1.0, -0.01), "VSB = -0.01"),
    (lambda t: t.size(20.5, 1e-6, 1.0, 1.0, 0.0), "gm/ID = 20.5 is outside"),
    (lambda t: t.size(1.9, 1e-6, 1.0, 1.0, 0.0), "gm/ID = 1.9 is outside"),
    (lambda t: t.size(10.0, 0.0, 1.0, 1.0, 0.0), "positive"),
    (lambda t: t.at(1.0, 3.01, 1.0, 0.0), "VGS = 3.01"),
    (lambda t: t.at(1.0, 1.0, 1.0, 0.0, finger=0.9), "finger width = 0.9 um"),
    (lambda t: t.at(1.0, 1.0, 1.0, 0.0, finger=2.1), "finger width = 2.1 um"),
    (lambda t: t.size(10.0, 1e-6, 1.0, 1.0, 0.0, finger=4.0), "finger width = 4 um"),
    (lambda t: t.vgs_for(1e9, 1.0, 1.0, 1.0, 0.0), "outside what"),
    (lambda t: t.vgs_for(1e-20, 1.0, 1.0, 1.0, 0.0), "outside what"),
])
def test_request_outside_the_table_fails_clearly(call, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(").replace("/", "/")):
        call(synthetic())


def test_edges_of_the_table_are_inside():
    table = synthetic()
    assert table.at(1.0, 3.0, 3.0, 0.5).id > 0
    assert table.at(0.5, 0.0, 0.1, 0.0).id > 0


# broken tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make gmid"):
        sizing.load("nfet_g5v0d10v5", "tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_g5v0d10v5_tt.npz").write_bytes(b"not a table")
    with pytest.raises(ValueError, match="not a readable gm/ID table"):
        sizing.load("nfet_g5v0d10v5", "tt", tmp_path)


def test_table_without_a_quantity_fails(tmp_path):
    np.savez(tmp_path / "nfet_g5v0d10v5_tt.npz", model="nfet_g5v0d10v5", corner="tt",
             l=[1.0], w=[2.0], vsb=[0.0], vds=[1.0], vgs=[0.0, 1.0], id=np.ones((1, 1, 1, 1, 2)))
    with pytest.raises(ValueError, match="lacks"):
        sizing.load("nfet_g5v0d10v5", "tt", tmp_path)


def test_table_with_a_hole_fails():
    table = synthetic()
    data = dict(table.data)
    data["gm"] = data["gm"].copy()
    data["gm"][0, 0, 0, 0, 5] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        Table("nfet_g5v0d10v5", "tt", table.l, table.widths, table.vsb, table.vds, table.vgs, data)


def test_table_with_a_repeated_axis_value_fails():
    table = synthetic()
    with pytest.raises(ValueError, match="repeats"):
        Table("nfet_g5v0d10v5", "tt", [1.0, 1.0], table.widths, table.vsb, table.vds, table.vgs, table.data)


def test_unknown_device_and_corner_are_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        gmid.sweep("nokit", "tt", tmp_path)
    with pytest.raises(ValueError, match="unknown corner"):
        gmid.sweep("nfet_g5v0d10v5", "nokit", tmp_path)
    assert not list(tmp_path.iterdir())


def test_sweep_of_a_device_the_kit_lacks_fails_in_ngspice(tmp_path):
    deck = gmid.deck("nokit", (1.0,), "tt", 27, "sweep.raw", spice.model_library(), widths=(2.0,))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spice.run(deck, tmp_path)


def test_command_line_refuses_nokit(capsys, tmp_path):
    assert gmid.main(["--out", str(tmp_path), "--devices", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_raw_file_cut_short_fails(tmp_path):
    header = b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n" \
             b"\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n"
    (tmp_path / "cut.raw").write_bytes(header + np.zeros(5).tobytes())
    with pytest.raises(ValueError, match="cut short"):
        gmid.read_raw(tmp_path / "cut.raw")


# the kit's tables

def test_body_effect_lowers_the_current_and_raises_the_threshold(tables):
    table = sizing.load("nfet_g5v0d10v5", "tt", tables)
    low = table.at(1.5, 1.0, 0.3, 0.0)
    high = table.at(1.5, 1.0, 0.3, 0.6)
    assert high.vth > low.vth + 0.05
    assert high.id < 0.7 * low.id


def test_slow_and_cold_needs_more_gate_voltage(tables):
    typical = sizing.load("nfet_g5v0d10v5", "tt", tables).vgs_for(3e-6, 7.8, 1.5, 0.3, 0.25, finger=1.95)
    cold = sizing.load("nfet_g5v0d10v5", "ss_cold", tables).vgs_for(3e-6, 7.8, 1.5, 0.3, 0.25, finger=1.95)
    assert cold.vgs > typical.vgs + 0.03


def test_pmos_table_reads_in_magnitudes(tables):
    point = sizing.load("pfet_g5v0d10v5", "tt", tables).at(1.5, 1.2, 0.35, 0.0)
    assert point.id > 0 and point.gm > 0 and point.vth > 0 and point.cgs > 0


def test_solver_refuses_a_bracket_without_a_root():
    assert sizing.solve(lambda v: v - 0.3, 0.0, 1.0) == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(ValueError, match="no root"):
        sizing.solve(lambda v: v + 1.0, 0.0, 1.0)


def test_sweep_writes_a_table_that_loads(tmp_path):
    path = gmid.sweep("nfet_03v3_nvt", "tt", tmp_path)
    table = sizing.load("nfet_03v3_nvt", "tt", tmp_path)
    assert path.name == "nfet_03v3_nvt_tt.npz"
    assert list(table.widths) == list(gmid.WIDTHS)
    assert table.at(0.5, 1.0, 1.0, 1.0, finger=2.0).id > 1e-6
