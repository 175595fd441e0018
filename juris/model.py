import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/juris_adc_model.sv"
SAR = ROOT / "rtl/juris_sar.sv"
UNIT_F = 3.615e-15  # 1.5 um square cap_cmim at typical
TRIM_CODES = 32

# PARAMETER NAMES
# The model reads exactly these from its parameter file, and fails on any other.
NAMES = ([f"cap_{side}_{bit}" for side in "pn" for bit in range(11)]
         + ["cap_top_p", "cap_top_n", "vrefp", "vrefn", "vcm"]
         + [f"offset_{code}" for code in range(TRIM_CODES)]
         + ["noise_rms"] + [f"error_{power}" for power in range(4)]
         + ["track_tau_ns", "track_step_ns", "decision_time_ns", "seed"])


def ideal(vref=0.9, vcm=0.45, top_f=60e-15, step_v=2.5e-3, noise_rms=0.0, seed=1):
    """Parameters of an ideal converter: binary units, offset zero at trim code 16 and rising with the code, no sampled error."""
    params = {}
    for side in "pn":
        for bit in range(11):
            params[f"cap_{side}_{bit}"] = UNIT_F * (1 << bit if bit < 10 else 1)
    params.update(cap_top_p=top_f, cap_top_n=top_f, vrefp=vref, vrefn=0.0, vcm=vcm)
    params.update({f"offset_{code}": (code - 16) * step_v for code in range(TRIM_CODES)})
    params.update(noise_rms=noise_rms, error_0=0.0, error_1=0.0, error_2=0.0, error_3=0.0)
    params.update(track_tau_ns=1.0, track_step_ns=0.25, decision_time_ns=2.0, seed=seed)
    return params


def write_params(path, params):
    """Write a parameter file for juris_adc_model; every name must be given, and no other."""
    missing = [name for name in NAMES if name not in params]
    extra = [name for name in params if name not in NAMES]
    if missing or extra:
        raise ValueError(f"model parameters: missing {missing}, unknown {extra}")
    lines = [f"{name} {params[name]:.9e}" if name != "seed" else f"seed {int(params[name])}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder, top_sources, name="model.vvp"):
    """Compile a testbench with juris_sar and the model into the run folder with Icarus."""
    target = Path(folder) / name
    sources = [*map(str, top_sources), str(MODEL), str(SAR)]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources], check=True)
    return target
