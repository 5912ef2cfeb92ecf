# ============================================================================
# test_plots.py   figure reading of the datasheet plots
# ============================================================================
import pytest

from dllx4 import plots


def test_printed_figures_reads_name_number_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("rj_ps below is an estimate\nrj_ps = 1.99\nband 3 start\n"
                   "rj_bias_ps = 1.36\nnote = fast\n")
    assert plots.printed_figures(log) == {"rj_ps": 1.99, "rj_bias_ps": 1.36}


def test_jitter_plot_needs_model_runs(tmp_path):
    with pytest.raises(SystemExit, match="no model runs"):
        plots.jitter_by_source(tmp_path, tmp_path / "out.png")


def test_jitter_plot_fails_on_a_missing_part(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("rj_ps = 2.0\n")
    with pytest.raises(KeyError):
        plots.jitter_by_source(tmp_path, tmp_path / "out.png")
