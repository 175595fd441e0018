import subprocess

import pytest

from juris import model, ngspice
from juris.convert import POSITIONS, differential, ideal_code


def run_bench(folder, lines):
    """Run the model's bench on a parameter file written line by line, bypassing write_params."""
    (folder / model.PARAMS_FILE).write_text("".join(f"{line}\n" for line in lines))
    (folder / "inputs.txt").write_text("0.1\n")
    program = model.compile_model(folder, [model.BENCH])
    return subprocess.run(["vvp", "-n", program.name, "+codes=codes.txt", "+count=1", "+trim=16", "+vcm=0.45",
                           "+inputs=inputs.txt"], cwd=folder, capture_output=True, text=True)


def ideal_lines():
    params = model.ideal()
    return [f"{name} {params[name]:.9e}" if name != "seed" else "seed 1" for name in model.NAMES]


def test_whole_parameter_file_converts(tmp_path):
    done = run_bench(tmp_path, ideal_lines())
    assert done.returncode == 0 and "FATAL" not in done.stdout
    assert (tmp_path / "codes.txt").read_text().split() == [str(ideal_code(0.1))]


@pytest.mark.parametrize("change", ["missing", "unreadable", "unknown", "repeated"])
def test_broken_parameter_file_stops_the_model(tmp_path, change):
    lines = ideal_lines()
    if change == "missing":
        lines.pop(7)
    elif change == "unreadable":
        lines[3] = "cap_p_3 three"
    elif change == "unknown":
        lines.append("cap_q_1 1e-15")
    else:
        lines.append(lines[0])
    done = run_bench(tmp_path, lines)
    assert done.returncode != 0 or "FATAL" in done.stdout
    assert not (tmp_path / "codes.txt").is_file() or not (tmp_path / "codes.txt").read_text().strip()


def test_ideal_model_converts_dc_inputs(tmp_path):
    inputs = [differential(position) for position in POSITIONS]
    assert model.run_model(tmp_path, model.ideal(), 16, len(inputs), inputs=inputs) == [ideal_code(v) for v in inputs]


def test_capacitances_from_a_known_ac_answer():
    found = {f"cap_{side}_{bit}": (1 << bit if bit < 10 else 1) * 3.6e-15 for side in "pn" for bit in range(11)}
    found["total_p"] = 1024 * 3.6e-15 + 20e-15
    found["total_n"] = 1024 * 3.6e-15 + 25e-15
    caps = model.parse_array(found)
    assert caps.p[9] == pytest.approx(512 * 3.6e-15) and caps.n[10] == pytest.approx(3.6e-15)
    assert caps.top_p == pytest.approx(20e-15) and caps.top_n == pytest.approx(25e-15)


@pytest.mark.parametrize("broken", ["cap_p_4", "total_n"])
def test_missing_ac_answer_fails(broken):
    found = {f"cap_{side}_{bit}": 3.6e-15 for side in "pn" for bit in range(11)}
    found.update(total_p=1e-12, total_n=1e-12)
    del found[broken]
    with pytest.raises(ngspice.SimulationError):
        model.parse_array(found)


def test_array_deck_drives_each_bit_alone():
    corner = {"vdd": 1.2, "vref": 0.9, "vcm": 0.45, "header": "h.spice", "netlist": "n.spice"}
    deck = model.array_deck(corner)
    assert deck.count("ac lin 1") == 12
    assert deck.count("[acmag] = 1") == 2 * 11 + 2


def test_lumped_array_keeps_every_bit():
    rows = model.lumped_dac("p", [float(bit + 1) * 1e-15 for bit in range(11)])
    assert [row.split()[0] for row in rows if row.startswith("ca")] == [f"ca{bit}" for bit in (9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 10)]
    assert not any("juris_dac_group" in row or "cap_cmim" in row for row in rows)
    assert rows[0].startswith(".subckt juris_dac_lumped_p TOP")


def test_sampled_converter_loses_its_comparator():
    loads = {"comparator_p": 100e-15, "comparator_n": 110e-15}
    caps = model.ArrayCaps([1e-15] * 11, [1e-15] * 11, 20e-15, 20e-15)
    rows = model.sampled_adc(caps, loads)
    assert not any(row.lower().startswith("xcmp") for row in rows)
    assert any(row.startswith("ccmp_n TOPN VSS 1.1") for row in rows)


def test_cubic_is_recovered_from_top_plate_differences():
    params = model.ideal()
    known = [0.4e-3, -2e-3, 1e-3, 3e-3]
    inputs = model.level_inputs()
    tops = [model.first_trial(params, volts) + model.error_gain(params) * sum(c * volts ** k for k, c in enumerate(known))
            for volts in inputs]
    fitted, residue = model.fit_error(params, inputs, tops)
    assert fitted == pytest.approx(known, abs=1e-9) and residue < 1e-9


def test_first_trial_of_ideal_arrays():
    params = model.ideal(top_f=0.0)
    assert model.first_trial(params, 0.0) == pytest.approx(0.0, abs=1e-12)
    # each side moves by the input half, inverted, with the first trial at mid-scale
    assert model.first_trial(params, 0.3) == pytest.approx(-0.3, rel=1e-9)


def test_offsets_between_searched_codes_are_interpolated():
    known = {0: -40e-3, 16: 0.0, 20: 10e-3, 31: 36e-3}
    assert model.interpolate(known, 8) == pytest.approx(-20e-3)
    assert model.interpolate(known, 18) == pytest.approx(5e-3)
    assert model.interpolate(known, 20) == 10e-3


def test_comparator_answers_are_checked():
    found = {"offset_code_16": -8e-3, "clipped_code_16": 0, "offset_code_0": -50e-3, "clipped_code_0": 1,
             "decision_ns": 2.0, "undecided": 0}
    with pytest.raises(ngspice.SimulationError):
        model.parse_comparator(found, [16, 0])
    found["clipped_code_0"] = 0
    found["undecided"] = 2
    with pytest.raises(ngspice.SimulationError):
        model.parse_comparator(found, [16, 0])


@pytest.mark.parametrize("text", ["", "512\n", "512\n1024\n", "512\nx\n", "512\n-1\n"])
def test_garbled_codes_fail(tmp_path, text):
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(ValueError):
        model.read_codes(tmp_path / "codes.txt", 2)


def test_model_difference_is_the_largest_distance():
    from juris.convert import model_difference
    assert model_difference([100, 512, 900], [101, 512, 898]) == 2
    with pytest.raises(ValueError):
        model_difference([100], [100, 200])
