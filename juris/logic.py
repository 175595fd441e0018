import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/cosim/juris_sar_cosim.sv", ROOT / "rtl/juris_sar.sv"]
PERIOD_NS = 15.625
CYCLES = 16
POWER_UP_NS = 10.0
RESET_RELEASE_NS = 200.0  # the comparator bias starts in about 140 ns at the fast corner
FIRST_TRACK = (RESET_RELEASE_NS // PERIOD_NS + 2) * PERIOD_NS  # a whole hold cycle after reset
CONVERSION_NS = CYCLES * PERIOD_NS


def compile_logic(folder):
    """Compile the SAR logic for d_cosim into the run folder."""
    # The wrapper comes first, so its timescale also covers juris_sar.
    target = Path(folder) / "juris_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], check=True)
    return target.name


def bus(name, width):
    """Node names of a bus, most significant first."""
    return " ".join(f"{name}{bit}" for bit in reversed(range(width)))


def digital(names):
    return " ".join(f"d_{name}" for name in names.split())


def ramp(level):
    """A bench source that rises with the supply at power-up."""
    return f"pwl(0 0 {POWER_UP_NS:g}n {level})"


def logic_lines(vdd, reset_release_ns=RESET_RELEASE_NS):
    """Clock, reset, logic and bridges around juris_adc; the logic drives through 300 ohm."""
    half = vdd / 2
    code = bus("code", 10)
    driven = f"sample cmpclk {bus('dp', 10)} {bus('dn', 10)}"
    return [
        "* CLOCK AND RESET",
        f"vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n)",
        "rclk clk_source clk 50",
        "cclk clk 0 10f",
        f"vrst rst 0 pwl(0 0 {POWER_UP_NS:g}n {vdd} {POWER_UP_NS + 0.5:g}n {vdd} {POWER_UP_NS + 0.6:g}n 0"
        f" {reset_release_ns:g}n 0 {reset_release_ns + 0.1:g}n {vdd})",
        "",
        "* LOGIC",
        "cload_outp outp 0 5f",
        "cload_outn outn 0 5f",
        "ato_logic [clk rst outn] [d_clk d_rst d_cmp] to_logic",
        f".model to_logic adc_bridge in_low={half:g} in_high={half:g} rise_delay=10p fall_delay=10p",
        f"asar [d_clk d_rst d_cmp] [{digital(driven)} {digital(code)}] sar",
        '.model sar d_cosim simulation="ivlng" sim_args=["juris_sar.vvp"] delay=150p',
        f"afrom_logic [{digital(driven)}] [{' '.join(f'{name}_logic' for name in driven.split())}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p",
        *(f"rdrive_{name} {name}_logic {name} 300" for name in driven.split()),
        f"acode [{digital(code)}] [{code}] code_bridge",
        ".model code_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p",
    ]


def adc_instance():
    return (f"xadc vinp vinn vrefp vrefn vcm sample cmpclk {bus('dp', 10)} {bus('dn', 10)} {bus('trim', 5)}"
            " outp outn rdy vdd 0 juris_adc")


def trim_lines(vdd, code):
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is not 0 to 31")
    return [f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]


def supply_lines(vdd, vref, vcm, power_up=False):
    level = ramp if power_up else str
    return [
        "* SUPPLY AND REFERENCES",
        f"vdd vdd 0 {level(vdd)}",
        f"vrefp vrefp_source 0 {level(vref)}",
        "rrefp vrefp_source vrefp 10",
        "vrefn vrefn_source 0 0",
        "rrefn vrefn_source vrefn 10",
        f"vcm vcm_source 0 {level(vcm)}",
        "rcm vcm_source vcm 10",
    ]
