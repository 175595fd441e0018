import pytest

from juris import model
from juris.modeltrim import LIMIT_MV, ModelBench, attenuation, cases, converter_offset, residue


@pytest.mark.parametrize("case", cases(), ids=lambda case: case["name"])
def test_trim_on_the_model_with_noise_and_mismatch(case, tmp_path):
    code, left = residue(case, tmp_path)
    assert abs(left) <= LIMIT_MV, f"trim code {code} leaves {left:+.3f} mV"


@pytest.mark.parametrize("offset_mv", [5.0, -7.5])
def test_converter_offset_of_an_ideal_array(offset_mv, tmp_path):
    values = model.ideal()
    gain = attenuation(values)
    values.update({f"offset_{code}": -gain * offset_mv * 1e-3 for code in range(32)})
    assert converter_offset(ModelBench(values, tmp_path), 16) == pytest.approx(offset_mv, abs=0.02)


def test_a_parameter_file_short_of_a_line_fails(tmp_path, monkeypatch):
    def short_of_a_line(path, values):
        full = tmp_path / "full.params"
        write(full, values)
        path.write_text("".join(full.read_text().splitlines(keepends=True)[1:]))

    write = model.write_params
    monkeypatch.setattr(model, "write_params", short_of_a_line)
    with pytest.raises(RuntimeError, match="0 of 1 decisions"):
        ModelBench(model.ideal(), tmp_path)(16, 512, 1)
