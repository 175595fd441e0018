import pytest

from juris import plots


@pytest.mark.parametrize("rows, worst", [
    (["sndr,tt,61.1", "sndr,slow,61.3", "sndr,fast,60.7"], "fast"),
    (["sndr,tt,60.7", "sndr,slow,61.3", "sndr,fast,61.1"], "tt"),
])
def test_the_worst_corner_has_the_lowest_value(rows, worst, tmp_path, monkeypatch):
    (tmp_path / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", "sfdr,slow,10,dB,model",
                                                    *(row + ",dB,model" for row in rows)]) + "\n")
    monkeypatch.setattr(plots, "RUN", tmp_path)
    assert plots.worst_corner("sndr") == worst


def test_a_figure_missing_from_the_run_fails(tmp_path, monkeypatch):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nsfdr,tt,80,dB,model\n")
    monkeypatch.setattr(plots, "RUN", tmp_path)
    with pytest.raises(ValueError):
        plots.worst_corner("sndr")


def test_values_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("charge = -2.5e-14 from=1\nqv_ff = 60.6\ncharge = 3.0e-15 from=2\n")
    assert plots.values_of(log, "charge") == [-2.5e-14, 3.0e-15]
    with pytest.raises(ValueError):
        plots.values_of(log, "missing")
