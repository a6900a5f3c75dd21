"""Corner crossing table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossing_table  # noqa: E402

REFERENCE_LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
node_high_v = 0.616787
x_low_v = 0.346159
compliance          =  3.262390e-01
sink_compliance_mv = 326.239
sink_err_pct = -0.0452512
src_err_pct = 0.103728
sink_use            =  -1.992629e-05 at=  3.900000e-06
wake_sink_pct = 2.5e-3
wake_source_pct = -4.0E-04
"""


def write_run(root, bench, corner, text, post=None):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_known_figures_are_read_exactly():
    print("reading a reference bench log")
    figures = crossing_table.read_figures(REFERENCE_LOG, crossing_table.FIGURES["reference"])
    assert figures["sink_compliance_mv"] == pytest.approx(326.239)
    assert figures["sink_err_pct"] == pytest.approx(-0.0452512)
    assert figures["wake_sink_pct"] == pytest.approx(0.0025)
    assert figures["wake_source_pct"] == pytest.approx(-0.0004)
    assert figures["x_low_v"] == pytest.approx(0.346159)


def test_meas_line_with_trailing_fields():
    print("reading a meas line that carries at=")
    figures = crossing_table.read_figures("sink_use            =  -1.992629e-05 at=  3.9e-06\n", ["sink_use"])
    assert figures["sink_use"] == pytest.approx(-1.992629e-05)


def test_post_figures_join_the_deck_figures(tmp_path):
    print("reading loop figures from post.log")
    write_run(tmp_path, "loop", "ff_hot_low", "booster run\n",
              "pm_booster_n_deg = 80.76\npm_booster_p_deg = 75.44\npm_rail_deg = 40.5\npm_comparator_deg = 68.22\n")
    figures = crossing_table.bench_figures(tmp_path, "loop", "ff_hot_low")
    assert figures["pm_rail_deg"] == pytest.approx(40.5)


def test_table_keeps_corner_order(tmp_path):
    print("checking that columns follow the corners in both orders")
    low = REFERENCE_LOG.replace("sink_compliance_mv = 326.239", "sink_compliance_mv = 163.1")
    write_run(tmp_path, "reference", "ss_hot_low", low)
    write_run(tmp_path, "reference", "ff_hot_low", REFERENCE_LOG)
    forward = crossing_table.table(tmp_path, ["ss_hot_low", "ff_hot_low"], ["reference"])
    backward = crossing_table.table(tmp_path, ["ff_hot_low", "ss_hot_low"], ["reference"])
    assert "| reference.sink_compliance_mv | 163.1 | 326.2 |" in forward
    assert "| reference.sink_compliance_mv | 326.2 | 163.1 |" in backward


def test_missing_figure_fails():
    print("dropping a figure")
    text = REFERENCE_LOG.replace("wake_source_pct = -4.0E-04\n", "")
    with pytest.raises(crossing_table.FigureError, match="wake_source_pct"):
        crossing_table.read_figures(text, crossing_table.FIGURES["reference"])


def test_garbled_figure_fails():
    print("garbling a figure")
    for word in ("3.2.6", "nan", "-"):
        text = REFERENCE_LOG.replace("sink_err_pct = -0.0452512", f"sink_err_pct = {word}")
        with pytest.raises(crossing_table.FigureError, match="sink_err_pct"):
            crossing_table.read_figures(text, crossing_table.FIGURES["reference"])


def test_conflicting_figure_fails():
    print("printing one figure twice with two values")
    text = REFERENCE_LOG + "src_err_pct = 0.2\n"
    with pytest.raises(crossing_table.FigureError, match="src_err_pct"):
        crossing_table.read_figures(text, crossing_table.FIGURES["reference"])


def test_missing_run_fails(tmp_path):
    print("asking for a corner that did not run")
    write_run(tmp_path, "reference", "ss_hot_low", REFERENCE_LOG)
    assert crossing_table.main([str(tmp_path), "ss_hot_low", "ff_cold_low", "--benches", "reference"]) == 1
    assert crossing_table.main([str(tmp_path), "ss_hot_low", "--benches", "reference"]) == 0
    assert crossing_table.main([str(tmp_path), "ss_hot_low", "--benches", "nothing"]) == 2
