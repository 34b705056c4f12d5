"""The macro with its kit-cell controller against the RTL controller, on three DC inputs."""

from benches import decks
from chows import measure

INPUTS = (-0.6, 0.05, 0.65)
CONVERSIONS_NS = 100 * (len(INPUTS) + 1)
RECORD = "v(drdy) " + " ".join(f"v(dout{k})" for k in range(9, -1, -1))
CORE_PINS = """+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ trim5 trim4 trim3 trim2 trim1 trim0"""


def inputs(common="vcm"):
    """Warm-up at zero, then each input, changed in the spare cycles before its track phase."""
    positive = [f"0 {{{common}}}"]
    negative = [f"0 {{{common}}}"]
    for index, volts in enumerate(INPUTS, start=1):
        at = 100 * index - 10
        previous = INPUTS[index - 2] / 2 if index > 1 else 0.0
        positive += [f"{at}n {{{common}+{previous}}}", f"{at}.1n {{{common}+{volts / 2}}}"]
        negative += [f"{at}n {{{common}-{previous}}}", f"{at}.1n {{{common}-{volts / 2}}}"]
    return [
        f"vinp input_p 0 pwl({' '.join(positive)})",
        f"vinn input_n 0 pwl({' '.join(negative)})",
        "xinput_p input_p vinp 0 rppd w=2u l=0.5u",
        "xinput_n input_n vinn 0 rppd w=2u l=0.5u",
    ]


def circuit(controller):
    lines = [
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0",
        ".options method=gear reltol=1e-4",
        ".include $ROOT/benches/sources.inc",
        *inputs(),
    ]
    if controller == "rtl":
        lines += [
            ".include $ROOT/cells/chows_core.spice",
            ".include $ROOT/benches/controller.inc",
            "xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec",
            CORE_PINS + " chows_core",
        ]
    else:
        lines += [
            ".include $ROOT/cells/chows.spice",
            "xchows vdd 0 vref vinp vinn clkb clks rst_n trim5 trim4 trim3 trim2 trim1 trim0",
            "+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy chows",
        ]
    stop = CONVERSIONS_NS - 3
    lines += [
        ".control",
        f"save v(vdd) i(vdd) v(reference_source) i(vreference) {RECORD}",
        f"tran 50p {stop}n",
        f"linearize {RECORD}",
        f"wrdata codes_{controller}.txt {RECORD}",
        "setplot tran1",
        f"meas tran vdd_charge integ i(vdd) from=100n to={CONVERSIONS_NS}n",
        f"let power_uw = -vdd_charge * v(vdd)[0] / {CONVERSIONS_NS - 100}n * 1e6",
        'echo "vdd_power_uw = $&power_uw"',
        f"meas tran vref_charge integ i(vreference) from=100n to={CONVERSIONS_NS}n",
        f"let vref_power_uw = -vref_charge * v(reference_source)[0] / {CONVERSIONS_NS - 100}n * 1e6",
        'echo "vref_power_uw = $&vref_power_uw"',
        ".endc",
    ]
    return decks.inline(lines, decks.ROOT / "benches")


def power(log, supply="vdd"):
    for line in log.splitlines():
        if line.startswith(f"{supply}_power_uw = "):
            return float(line.split("=")[1])
    raise SystemExit(f"the run printed no {supply.upper()} power")


def main():
    env = decks.environment()
    folder = env["folder"]
    codes = {}
    logs = {}
    for controller in ("rtl", "cells"):
        deck = decks.write(folder / f"gates_{controller}.sp", f"Chows with the {controller} controller", env, circuit(controller))
        logs[controller] = decks.run(deck, folder)
        read = measure.read_codes(folder / f"codes_{controller}.txt", env["vdd"] / 2)
        if len(read) != len(INPUTS) + 1:
            raise SystemExit(f"{len(read)} conversions were read from the {controller} run")
        codes[controller] = read[1:]

    for volts, rtl, cells in zip(INPUTS, codes["rtl"], codes["cells"]):
        print(f"  input {volts:+.3f} V: RTL controller {rtl}, kit cells {cells}")
    print(f"code_diff_lsb = {max(abs(a - b) for a, b in zip(codes['rtl'], codes['cells']))}")
    print(f"power_uw = {power(logs['cells']):.2f}")
    print(f"rtl_power_uw = {power(logs['rtl']):.2f}")
    print(f"vref_power_uw = {power(logs['cells'], 'vref'):.2f}")


if __name__ == "__main__":
    main()
