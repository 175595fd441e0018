import math
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/juris_adc_model.sv"
SAR = ROOT / "rtl/juris_sar.sv"
BENCH = ROOT / "model/juris_adc_model_tb.sv"
PARAMS_FILE = "juris_adc_model.params"  # the model's default, read from its run folder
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


# ARRAY CAPACITANCES
# Both arrays at once, with every bottom plate held by a source and each top plate held at VCM
# by a source whose current is read. One bottom plate of each side is driven at a time, so a
# bit's figure is the sum of its own units, whatever each unit drew under mismatch.
BITS = 11
AC_HZ = 1e6


@dataclass
class ArrayCaps:
    p: list      # F, bits 0 to 9, then the dummy
    n: list
    top_p: float  # F, the array's own top-plate parasitic
    top_n: float


def plates(side):
    return " ".join(f"bp{side}{bit}" for bit in reversed(range(BITS)))


def array_deck(corner):
    vdd, vcm = corner["vdd"], corner["vcm"]
    data = " ".join(f"d{bit}" for bit in reversed(range(10)))
    lines = [
        "* JURIS array capacitances from the top-plate current",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        "",
        f"vdd vdd 0 {vdd}",
        f"vrefp vrefp 0 {corner['vref']}",
        "vrefn vrefn 0 0",
        "* PS high holds every reference switch off, so the plate sources alone set the bottom plates.",
        f"vps ps 0 {vdd}",
        "vpsb psb 0 0",
        *(f"vd{bit} d{bit} 0 0" for bit in range(10)),
        "",
        "* ARRAYS",
        f"xdacp topp {plates('p')} 0 {data} ps psb vrefp vrefn vdd 0 juris_dac",
        f"xdacn topn {plates('n')} vdd {data} ps psb vrefp vrefn vdd 0 juris_dac",
        f"vtopp topp 0 dc {vcm} ac 0",
        f"vtopn topn 0 dc {vcm} ac 0",
        *(f"vbp{side}{bit} bp{side}{bit} 0 dc {vcm} ac 0" for side in "pn" for bit in range(BITS)),
        "",
        ".control",
        f"let omega = {2 * math.pi * AC_HZ:.9e}",
    ]
    for bit in range(BITS):
        for side in "pn":
            lines.append(f"alter @vbp{side}{bit}[acmag] = 1")
        lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        for side in "pn":
            lines += [f"let c = imag(i(vtop{side}))/omega", f'echo "cap_{side}_{bit} = $&c"',
                      f"alter @vbp{side}{bit}[acmag] = 0"]
        lines.append("destroy all")
    # The top plates driven, bottoms held: the whole array and its parasitic
    lines += ["alter @vtopp[acmag] = 1", "alter @vtopn[acmag] = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for side in "pn":
        lines += [f"let c = -imag(i(vtop{side}))/omega", f'echo "total_{side} = $&c"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_array(found):
    """Bit capacitances and top-plate parasitics from the printed .ac answers."""
    caps = {}
    for side in "pn":
        try:
            caps[side] = [found[f"cap_{side}_{bit}"] for bit in range(BITS)]
            total = found[f"total_{side}"]
        except KeyError as missing:
            raise ngspice.SimulationError(f"{missing.args[0]} was not measured") from None
        if min(caps[side]) <= 0:
            raise ngspice.SimulationError(f"side {side}: a bit reads no capacitance ({caps[side]})")
        caps[f"top_{side}"] = total - sum(caps[side])
        if caps[f"top_{side}"] < 0:
            raise ngspice.SimulationError(f"side {side}: the bits hold more than the whole top plate")
    return ArrayCaps(caps["p"], caps["n"], caps["top_p"], caps["top_n"])


def array_caps(corner):
    """Each bit's capacitance of both juris_dac arrays, and each array's own top-plate parasitic, in F."""
    return parse_array(ngspice.run(array_deck(corner), corner["folder"] / "model", "array"))


# REST OF THE TOP PLATE
# The front end in hold and the comparator in reset, with the bottom plates and VCM held. The
# top plates are driven in opposite phase, as the array moves them, so that the capacitance
# between them counts twice. The comparator inputs have sources of their own, so the two loads
# are read apart. The wires between the blocks come from juris_adc.
WIRE = re.compile(r"^cw_top([pn])\s+TOP[PN]\s+VSS\s+(\S+)f\b", re.M | re.I)


def top_wires():
    wires = {side.lower(): float(value) * 1e-15 for side, value in WIRE.findall((ROOT / "ip/juris_adc.spice").read_text())}
    if set(wires) != {"p", "n"}:
        raise ValueError("juris_adc.spice: the top-plate wires cw_topp and cw_topn were not found")
    return wires


def rest_deck(corner, trim_code=16):
    vdd, vcm = corner["vdd"], corner["vcm"]
    trim = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    phases = {"p": 0, "n": 180}
    return "\n".join([
        "* JURIS top-plate load of the front end and comparator in hold",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        "",
        f"vdd vdd 0 {vdd}",
        f"vcm vcm 0 {vcm}",
        f"vinp vinp 0 {vcm}",
        f"vinn vinn 0 {vcm}",
        "vpt pt 0 0",
        f"vptb ptb 0 {vdd}",
        "vps ps 0 0",
        f"vpsb psb 0 {vdd}",
        "vclock clkc 0 0",
        *(f"vtrim{bit} trim{bit} 0 {vdd if trim_code >> bit & 1 else 0}" for bit in range(5)),
        *(f"vbp{side}{bit} bp{side}{bit} 0 {vcm}" for side in "pn" for bit in range(BITS)),
        "",
        f"xfront vinp vinn {plates('p')} {plates('n')} topp topn vcm pt ptb ps psb vdd 0 juris_frontend",
        f"xcmp cmpp cmpn clkc {trim} outp outn rdy vdd 0 juris_comparator",
        "cloadp outp 0 5f",
        "cloadn outn 0 5f",
        *(f"vtop{side} top{side} 0 dc {vcm} ac 1 {phases[side]}" for side in "pn"),
        *(f"vcmp{side} cmp{side} 0 dc {vcm} ac 1 {phases[side]}" for side in "pn"),
        "",
        ".control",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let omega = {2 * math.pi * AC_HZ:.9e}",
        "let c = -imag(i(vtopp))/omega",
        'echo "frontend_p = $&c"',
        "let c = -imag(-i(vtopn))/omega",
        'echo "frontend_n = $&c"',
        "let c = -imag(i(vcmpp))/omega",
        'echo "comparator_p = $&c"',
        "let c = -imag(-i(vcmpn))/omega",
        'echo "comparator_n = $&c"',
        ".endc",
        ".end",
        "",
    ])


def rest_caps(corner):
    """Top-plate load of the front end and of the comparator input, each side, in F; wires apart."""
    found = ngspice.run(rest_deck(corner), corner["folder"] / "model", "rest")
    try:
        loads = {f"{block}_{side}": found[f"{block}_{side}"] for block in ("frontend", "comparator") for side in "pn"}
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} was not measured") from None
    if min(loads.values()) <= 0:
        raise ngspice.SimulationError(f"a top plate reads no load ({loads})")
    return loads


# COMPARATOR OFFSET AND TRIM STEP
# The circuit of comparator_trim.sp, searched at a few codes only: code 16 over +-40 mV, then
# codes 0 and 31 around where a typical step puts them, then any code asked for around its
# interpolated place. A result on a window edge is searched again over +-80 mV.
TRIM_BENCH = ROOT / "benches/comparator_trim.sp"
MEASURED_CODES = (16, 0, 31)
FIRST_WINDOW, FIRST_HALVINGS = 40e-3, 8
STEP_GUESS = 2.6e-3
EDGE_WINDOW, EDGE_HALVINGS = 8e-3, 5
ASKED_WINDOW, ASKED_HALVINGS = 3e-3, 5
DECISION_INPUT = 0.88e-3


def trim_circuit():
    """The elements of the comparator trim bench, without its title, options and control section."""
    lines = TRIM_BENCH.read_text().splitlines()[1:]
    # The header's reltol of 1e-4 stands, as in the converter's own trim, which costs the offsets
    # about 0.1 mV of scatter against comparator_trim and halves the time of a decision.
    return [line for line in lines[:lines.index(".control")] if not line.lower().startswith(".option")]


def interpolate(known, code):
    """Offset at a code by straight lines between the nearest measured codes."""
    if code in known:
        return known[code]
    below = max(c for c in known if c < code)
    above = min(c for c in known if c > code)
    return known[below] + (known[above] - known[below]) * (code - below) / (above - below)


def centre_expression(code, done):
    """ngspice expression for the centre of a code's window, from the codes already searched."""
    if code == 16:
        return "0", FIRST_WINDOW, FIRST_HALVINGS
    if code in (0, 31):
        return f"off_16 + {(code - 16) * STEP_GUESS:.6e}", EDGE_WINDOW, EDGE_HALVINGS
    below = max(c for c in done if c < code)
    above = min(c for c in done if c > code)
    return (f"off_{below} + (off_{above} - off_{below}) * {(code - below) / (above - below):.9f}",
            ASKED_WINDOW, ASKED_HALVINGS)


def comparator_deck(corner, codes):
    lines = ["* juris_comparator offset at a few trim codes", f'.include "{corner["header"]}"',
             f'.include "{corner["netlist"]}"', *trim_circuit(), ".control", "save v(outp) v(outn) v(clkc) v(rdy)",
             "let halfvdd = supply_v/2", 'set vhalf = "$&halfvdd"', "let readylevel = 0.9*supply_v",
             # Each run stops once RDY is up and is read 0.5 ns later. The SR latch starts from mid-rail
             # at the operating point, and RDY can rise before OUTP and OUTN have parted, so a clean
             # decision is read at a fifth of the supply. A run that never decides goes on to 8 ns.
             'set readylevel = "$&readylevel"', "let undecided = 0"]
    done = []
    for code in codes:
        centre, window, halvings = centre_expression(code, done)
        lines += [f"* CODE {code}",
                  *(f"alter vtrim{bit} = {'supply_v' if code >> bit & 1 else '0'}" for bit in range(5)),
                  f"let centre = {centre}", f"let low = centre - {window:.6e}", f"let high = centre + {window:.6e}",
                  f"let halvings = {halvings}", "let edge_low = low", "let edge_high = high", "let pass = 0",
                  "while pass < 2", *SEARCH, "end", f"let off_{code} = result", f"let clip_{code} = clipped",
                  f'echo "offset_code_{code} = $&off_{code}"', f'echo "clipped_code_{code} = $&clip_{code}"']
        done.append(code)
    # Decision time at code 16, clock to RDY, for 0.5 LSB below the trip point
    lines += ["* DECISION TIME", *(f"alter vtrim{bit} = {'supply_v' if 16 >> bit & 1 else '0'}" for bit in range(5)),
              f"let level = common_v + (off_16 - {DECISION_INPUT:.6e})/2", "alter vinp = level",
              f"let level = common_v - (off_16 - {DECISION_INPUT:.6e})/2", "alter vinn = level",
              "delete all", "stop when v(rdy) > $readylevel",
              "tran 0.1n 8n", "meas tran tdecide trig v(clkc) val=$vhalf rise=1 targ v(rdy) val=$vhalf rise=1",
              "let worst = tdecide"]
    lines += ["let decision_ns = 1e9*worst", 'echo "decision_ns = $&decision_ns"', 'echo "undecided = $&undecided"',
              ".endc", ".end", ""]
    return "\n".join(lines)


SEARCH = """\
  let n = 0
  while n < halvings
    let middle = (low + high)/2
    let level = common_v + middle/2
    alter vinp = level
    let level = common_v - middle/2
    alter vinn = level
    delete all
    stop when v(rdy) > $readylevel
    tran 0.1n 8n
    let readtime = time[length(time) - 1] + 0.5e-9
    delete all
    stop when time > $&readtime
    resume
    let last = length(v(outp)) - 1
    let decided = v(outp)[last] - v(outn)[last]
    let clean = abs(decided) ge 0.2*supply_v
    let undecided = undecided + (1 - clean)
    set decided = "$&decided"
    destroy
    setplot const
    if $decided gt 0
      let high = middle
    else
      let low = middle
    end
    let n = n + 1
  end
  let result = (low + high)/2
  let clipped = (result lt edge_low + 0.1e-3) or (result gt edge_high - 0.1e-3)
  if clipped and (halvings lt 11)
    let low = -80e-3
    let high = 80e-3
    let edge_low = low
    let edge_high = high
    let halvings = 11
    let pass = pass + 1
  else
    let pass = 2
  end""".splitlines()


def parse_comparator(found, codes):
    """Offsets at the searched codes, in V, and the decision time, in ns."""
    known = {}
    for code in codes:
        try:
            known[code] = found[f"offset_code_{code}"]
            clipped = found[f"clipped_code_{code}"]
        except KeyError as missing:
            raise ngspice.SimulationError(f"{missing.args[0]} was not measured") from None
        if clipped:
            raise ngspice.SimulationError(f"trim code {code}: the offset lies outside +-80 mV")
    if "decision_ns" not in found or "undecided" not in found:
        raise ngspice.SimulationError("decision_ns was not measured")
    if found["undecided"]:
        raise ngspice.SimulationError(f"{found['undecided']:g} decisions ended between the rails")
    return known, found["decision_ns"]


def comparator_offsets(corner, asked=()):
    """Offset at every trim code, in V at the comparator input, and the decision time in ns.

    Codes 16, 0, 31 and those asked for are searched on the transistors; every other code is
    interpolated on straight lines between them, so its carry steps are not seen.
    """
    codes = list(MEASURED_CODES) + sorted(set(asked) - set(MEASURED_CODES))
    if any(not 0 <= code < TRIM_CODES for code in codes):
        raise ValueError(f"trim codes {codes} must lie in 0 to {TRIM_CODES - 1}")
    known, decision_ns = parse_comparator(ngspice.run(comparator_deck(corner, codes), corner["folder"] / "model",
                                                      "comparator"), codes)
    return [interpolate(known, code) for code in range(TRIM_CODES)], known, decision_ns


# NOISE
# The .noise estimate of benches/noise.sp on the extracted comparator, as the noise bench runs it.
NOISE_BENCH = ROOT / "benches/noise.sp"


def noise_rms(corner):
    """Comparator input-referred noise, in V."""
    lines = NOISE_BENCH.read_text().splitlines()
    deck = "\n".join([lines[0], f'.include "{corner["header"]}"', f'.include "{corner["netlist"]}"', *lines[1:], ""])
    found = ngspice.run(deck, corner["folder"] / "model", "noise")
    if "noise_uvrms" not in found:
        raise ngspice.SimulationError("noise_uvrms was not measured")
    return found["noise_uvrms"] * 1e-6


# SAMPLED VALUE
# juris_adc as wired, with the comparator replaced by its input capacitance from the hold .ac,
# since its bias would otherwise take 200 ns to start. Each level tracks for 3.5 cycles and holds
# for one, which recharges the bootstrap capacitors; the top-plate difference is read 7 ns after
# SAMPLE falls, with the first trial code on the arrays, and the input changes a nanosecond later.
LEVELS = 9
PERIOD_NS = 15.625
FIRST_SAMPLE_NS = 2 * PERIOD_NS
TRACK_NS = 3.5 * PERIOD_NS
LEVEL_NS = TRACK_NS + PERIOD_NS
READ_NS = 7.0
FULL_SCALE = 0.9
FIRST_CODE = 512


def level_inputs():
    return [FULL_SCALE * (2 * level / (LEVELS - 1) - 1) for level in range(LEVELS)]


def subcircuit(path, name):
    """The lines of one subcircuit of a SPICE file, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    rows = text.splitlines()
    start = next(index for index, row in enumerate(rows) if re.match(rf"\.subckt\s+{name}\s", row, re.I))
    end = next(index for index in range(start, len(rows)) if rows[index].lower().startswith(".ends"))
    return rows[start:end + 1]


def lumped_dac(side, caps):
    """juris_dac with each bit's units lumped into one capacitor of its measured value."""
    rows = subcircuit(ROOT / "ip/juris_dac.spice", "juris_dac")
    lumped, found = [], set()
    for row in rows:
        unit = re.match(r"xa(\d+)\s+TOP\s+BP(\d+)\s", row, re.I)
        if unit and unit.group(1) == unit.group(2):
            bit = int(unit.group(1))
            lumped.append(f"ca{bit} TOP BP{bit} {caps[bit]:.6e}")
            found.add(bit)
        else:
            lumped.append(row)
    if found != set(range(BITS)):
        raise ValueError(f"juris_dac.spice: bit capacitors {sorted(found)} found, not all {BITS}")
    lumped[0] = lumped[0].replace("juris_dac", f"juris_dac_lumped_{side}", 1)
    return lumped


def sampled_adc(arrays, loads):
    """juris_adc with lumped arrays, and capacitors in place of the comparator."""
    rows = subcircuit(ROOT / "ip/juris_adc.spice", "juris_adc")
    rows[0] = rows[0].replace("juris_adc", "juris_adc_sampled", 1)
    body = []
    for row in rows:
        word = row.split()[0].lower() if row.split() else ""
        if word == "xcmp":
            body += [f"ccmp_p TOPP VSS {loads['comparator_p']:.6e}", f"ccmp_n TOPN VSS {loads['comparator_n']:.6e}"]
        elif word in ("xdacp", "xdacn"):
            body.append(re.sub(r"\bjuris_dac\b", f"juris_dac_lumped_{word[-1]}", row))
        else:
            body.append(row)
    if not any(row.startswith("ccmp_p") for row in body):
        raise ValueError("juris_adc.spice: the comparator instance xcmp was not found")
    return [*lumped_dac("p", arrays.p), *lumped_dac("n", arrays.n), *body]


def sample_deck(corner, arrays, loads):
    vdd, vref, vcm = corner["vdd"], corner["vref"], corner["vcm"]
    inputs = level_inputs()
    stop = FIRST_SAMPLE_NS + LEVELS * LEVEL_NS
    points = {"p": [(0.0, 0.0), (10.0, vcm + inputs[0] / 2)], "n": [(0.0, 0.0), (10.0, vcm - inputs[0] / 2)]}
    for level, volts in enumerate(inputs[1:], start=1):
        change = FIRST_SAMPLE_NS + (level - 1) * LEVEL_NS + TRACK_NS + READ_NS + 1
        for side, sign in (("p", 1), ("n", -1)):
            points[side] += [(change, points[side][-1][1]), (change + 1, vcm + sign * volts / 2)]
    sources = {side: " ".join(f"{time:g}n {level:.6f}" for time, level in points[side]) for side in "pn"}
    first = FIRST_CODE
    data = [f"vdp{bit} dp{bit} 0 {vdd if first >> bit & 1 else 0}" for bit in range(10)]
    data += [f"vdn{bit} dn{bit} 0 {0 if first >> bit & 1 else vdd}" for bit in range(10)]
    dp = " ".join(f"dp{bit}" for bit in reversed(range(10)))
    dn = " ".join(f"dn{bit}" for bit in reversed(range(10)))
    lines = [
        "* JURIS sampled top-plate difference over full-scale DC inputs",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        *sampled_adc(arrays, loads),
        "",
        f"vdd vdd 0 pwl(0 0 10n {vdd})",
        f"vrefp vrefp_source 0 pwl(0 0 10n {vref})",
        "rrefp vrefp_source vrefp 10",
        "vrefn vrefn_source 0 0",
        "rrefn vrefn_source vrefn 10",
        f"vcm vcm_source 0 pwl(0 0 10n {vcm})",
        "rcm vcm_source vcm 10",
        f"vvinp vinp_source 0 pwl({sources['p']})",
        "rvinp vinp_source vinp 100",
        f"vvinn vinn_source 0 pwl({sources['n']})",
        "rvinn vinn_source vinn 100",
        f"vsample sample_source 0 pulse(0 {vdd} {FIRST_SAMPLE_NS:g}n 100p 100p {TRACK_NS - 0.1:g}n {LEVEL_NS:g}n)",
        "rsample sample_source sample 300",
        *data,
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(5)),
        f"xadc vinp vinn vrefp vrefn vcm sample 0 {dp} {dn} trim4 trim3 trim2 trim1 trim0 0 0 0 vdd 0 juris_adc_sampled",
        "",
        ".control",
        "save v(xadc.topp) v(xadc.topn) v(vinp) v(vinn) v(xadc.bpp9) v(xadc.bpn9)",
        f"tran 2n {stop:g}n uic",
        "let vin_difference = v(vinp) - v(vinn)",
        "let top_difference = v(xadc.topp) - v(xadc.topn)",
    ]
    for level in range(LEVELS):
        fall = FIRST_SAMPLE_NS + level * LEVEL_NS + TRACK_NS
        lines += [f"meas tran vin_{level} find vin_difference at={fall:.4f}n",
                  f"meas tran top_{level} find top_difference at={fall + READ_NS:.4f}n"]
    # Tracking time constant of the MSB plates on the first level, from 10 % to 1 % of their step
    rise = FIRST_SAMPLE_NS
    for side, start in (("p", vref), ("n", 0.0)):
        lines += [f"let error_{side} = abs(v(xadc.bp{side}9) - v(vin{side}))",
                  f"meas tran begin_{side} find error_{side} at={rise:.4f}n",
                  f"let tenth = 0.1*begin_{side}", f"let hundredth = 0.01*begin_{side}",
                  f"meas tran tenth_{side} when error_{side}=$&tenth fall=1 from={rise:.4f}n",
                  f"meas tran hundredth_{side} when error_{side}=$&hundredth fall=1 from={rise:.4f}n",
                  f"let tau_{side}_ns = 1e9*(hundredth_{side} - tenth_{side})/ln(10)",
                  f'echo "tau_{side}_ns = $&tau_{side}_ns"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sampled_levels(corner, arrays, loads):
    """Differential inputs, top-plate differences at the first trial and the tracking time constant in ns."""
    found = ngspice.run(sample_deck(corner, arrays, loads), corner["folder"] / "model", "sample")
    try:
        inputs = [found[f"vin_{level}"] for level in range(LEVELS)]
        tops = [found[f"top_{level}"] for level in range(LEVELS)]
        tau = max(found["tau_p_ns"], found["tau_n_ns"])
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} was not measured") from None
    if not 0 < tau < 10:
        raise ngspice.SimulationError(f"tracking time constant {tau:g} ns is out of reach")
    return inputs, tops, tau


# MODEL RUNS
def run_model(folder, params, trim_code, count, inputs=None, sine=None):
    """Codes of count conversions of juris_sar and the model, for DC inputs or a sine (amplitude, Hz, rad)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder / PARAMS_FILE, params)
    program = compile_model(folder, [BENCH])
    arguments = [f"+codes=codes.txt", f"+count={count}", f"+trim={trim_code}", f"+vcm={params['vcm']:.9g}"]
    if sine is not None:
        amplitude, frequency, phase = sine
        arguments += [f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.12g}", f"+phase={phase:.9g}"]
    else:
        if len(inputs) != count:
            raise ValueError(f"{len(inputs)} inputs for {count} conversions")
        (folder / "inputs.txt").write_text("".join(f"{volts:.9e}\n" for volts in inputs))
        arguments.append("+inputs=inputs.txt")
    run_vvp(folder, program, arguments)
    return read_codes(folder / "codes.txt", count)


def run_vvp(folder, program, arguments, log="vvp.log", timeout=None):
    """Run a compiled model bench in its folder, keep its log there, and fail on an error or a $fatal."""
    command = ["vvp", "-n", str(Path(program).resolve()), *arguments]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout.upper() + done.stderr.upper():
        raise ngspice.SimulationError(f"{Path(folder) / log}: the model run failed")


def read_codes(path, count):
    """Codes written by the model's bench, one a line, each a 10-bit number."""
    lines = Path(path).read_text().split() if Path(path).is_file() else []
    if len(lines) != count:
        raise ValueError(f"{path}: {len(lines)} codes, not {count}")
    codes = []
    for line in lines:
        if not line.isdigit() or int(line) > 1023:
            raise ValueError(f"{path}: {line!r} is not a 10-bit code")
        codes.append(int(line))
    return codes


# PARAMETERS FROM THE BLOCK RUNS
SEED = 1


def child_seconds():
    """CPU time of the finished tool runs of this process, in s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def first_trial(params, differential):
    """Top-plate difference at the first trial code for a settled DC input, without sampled error."""
    vcm = params["vcm"]
    tops = {}
    for side, held, data in (("p", vcm + differential / 2, FIRST_CODE), ("n", vcm - differential / 2, (1023 ^ FIRST_CODE) | 1 << 10)):
        charge = total = 0.0
        for bit in range(BITS):
            cap = params[f"cap_{side}_{bit}"]
            charge += cap * ((params["vrefp"] if data >> bit & 1 else params["vrefn"]) - held)
            total += cap
        tops[side] = vcm + charge / (total + params[f"cap_top_{side}"])
    return tops["p"] - tops["n"]


def error_gain(params):
    """Change of the top-plate difference for one volt of sampled error, split between the sides."""
    gain = 0.0
    for side in "pn":
        total = sum(params[f"cap_{side}_{bit}"] for bit in range(BITS))
        gain -= 0.5 * total / (total + params[f"cap_top_{side}"])
    return gain


def fit_error(params, inputs, tops):
    """Cubic of the sampled error against the differential input, from the top-plate differences."""
    errors = [(top - first_trial(params, volts)) / error_gain(params) for volts, top in zip(inputs, tops)]
    coefficients = np.polyfit(inputs, errors, 3)[::-1]
    residue = max(abs(np.polyval(coefficients[::-1], volts) - error) for volts, error in zip(inputs, errors))
    return list(coefficients), residue


def best_trim(params):
    """The trim code whose offset lies nearest zero."""
    return min(range(TRIM_CODES), key=lambda code: abs(params[f"offset_{code}"]))


def block_params(corner, asked=()):
    """Model parameters from the block runs at this corner, and lines that report them."""
    report = []
    params = {"vrefp": corner["vref"], "vrefn": 0.0, "vcm": corner["vcm"], "seed": SEED}

    def timed(label, run, *arguments):
        before = child_seconds()
        result = run(corner, *arguments)
        report.append(f"block run {label}: {child_seconds() - before:.1f} s CPU")
        return result

    # CAPACITANCES
    arrays = timed("array", array_caps)
    loads = timed("rest", rest_caps)
    wires = top_wires()
    for side in "pn":
        for bit in range(BITS):
            params[f"cap_{side}_{bit}"] = getattr(arrays, side)[bit]
        params[f"cap_top_{side}"] = (getattr(arrays, f"top_{side}") + loads[f"frontend_{side}"]
                                     + loads[f"comparator_{side}"] + wires[side])
        report.append(f"side {side}: bits {' '.join(f'{cap * 1e15:.2f}' for cap in getattr(arrays, side))} fF; "
                      f"top plate {params[f'cap_top_{side}'] * 1e15:.1f} fF (array {getattr(arrays, f'top_{side}') * 1e15:.1f},"
                      f" front end {loads[f'frontend_{side}'] * 1e15:.1f}, comparator {loads[f'comparator_{side}'] * 1e15:.1f},"
                      f" wire {wires[side] * 1e15:.1f})")

    # COMPARATOR
    offsets, known, decision_ns = timed("comparator", comparator_offsets, asked)
    params.update({f"offset_{code}": offsets[code] for code in range(TRIM_CODES)})
    params["decision_time_ns"] = decision_ns
    report.append("comparator offsets searched: " + ", ".join(f"code {code} {known[code] * 1e3:+.3f} mV" for code in sorted(known))
                  + f"; decision {decision_ns:.3f} ns")
    params["noise_rms"] = timed("noise", noise_rms)
    report.append(f"comparator noise {params['noise_rms'] * 1e6:.1f} uV rms")

    # FRONT END
    inputs, tops, tau_ns = timed("sample", sampled_levels, arrays, loads)
    params["track_tau_ns"] = tau_ns
    params["track_step_ns"] = min(0.25, tau_ns / 4)
    coefficients, residue = fit_error(params, inputs, tops)
    params.update({f"error_{power}": coefficients[power] for power in range(4)})
    report.append("sampled error " + " ".join(f"error_{power} {coefficients[power]:.4e}" for power in range(4))
                  + f"; cubic within {residue * 1e6:.1f} uV; tracking {tau_ns:.3f} ns")
    return params, report
