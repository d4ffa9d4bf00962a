import argparse
import math
import re
import resource
import sys

from naklock.spice import PROMPT, Session, SpiceError, environment

TARGET_OHM = 100.0
TRIM_BITS = 3
CODES = range(1 << TRIM_BITS)
LOW_HZ = 1e3
HIGH_HZ = 625e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CODE_FIGURE = re.compile(r"^(rdiff_ohm|rdiff_hf_ohm|vcm_ratio)_code(\d+)$")


class TrimError(RuntimeError):
    pass


# DECK

def trim_deck(env):
    vdd = env["vdd"]
    lines = [f"termination trim search, corner {env.get('corner', 'unknown')}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             "",
             f"Vsup vdd 0 {vdd}",
             "Vss vss 0 0",
             "",
             "* DRIVER, 50 OHM A SIDE, AC-COUPLED",
             "Vdp sp 0 dc 0 ac 0.5",
             "Vdn sn 0 dc 0 ac -0.5",
             "Rsp sp cp 50",
             "Rsn sn cn 50",
             "XCbp cp pp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8",
             "XCbn cn pn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8",
             "",
             "* PADS, SENSE AND THE CTLE AS LOAD",
             "Cpad_p pp 0 200f",
             "Cpad_n pn 0 200f",
             "Vip pp inp 0",
             "Vin pn inn 0",
             "Xterm inp inn vcm trim0 trim1 trim2 vdd vss termination",
             "Xbias ibn ibn_x1 ibn_x2 ibn_x3 vdd vss bias",
             "Vx1 vdd ibn_x1 0",
             "Vx2 vdd ibn_x2 0",
             "Vx3 vdd ibn_x3 0",
             "Xctle pp pn outp outn vss vss vss ibn vdd vss ctle",
             "Cout_p outp 0 150f",
             "Cout_n outn 0 150f",
             "",
             "* TRIM REGISTER"]
    for bit in range(TRIM_BITS):
        lines += [f"Vtrim{bit} trim_src{bit} 0 0", f"Rtrim{bit} trim_src{bit} trim{bit} 1k"]
    lines += ["", ".control", "let code = 0", "while code < 8"]
    for bit in range(TRIM_BITS):
        lines += [f"  let level = (floor(code / {1 << bit}) % 2) * {vdd}",
                  f"  alter Vtrim{bit} dc = $&level"]
    lines += ["  set codev = $&code",
              "  op",
              "  let ratio = v(vcm) / v(vdd)",
              "  echo \"vcm_ratio_code$codev = $&ratio\"",
              f"  ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
              "  let rlow = real((v(inp) - v(inn)) / i(Vip))",
              "  echo \"rdiff_ohm_code$codev = $&rlow\"",
              f"  ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}",
              "  let rhigh = real((v(inp) - v(inn)) / i(Vip))",
              "  echo \"rdiff_hf_ohm_code$codev = $&rhigh\"",
              "  destroy all",
              "  let code = $codev + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# PARSING

def parse_figures(lines):
    """name = number lines of the session log; a garbled or repeated figure raises TrimError."""
    figures = {}
    for raw in lines:
        text = PROMPT.sub("", raw.strip())
        match = FIGURE_LINE.match(text)
        if not match or not CODE_FIGURE.match(match.group(1)):
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise TrimError(f"figure {name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise TrimError(f"figure {name} is not finite: {value!r}")
        if name in figures:
            raise TrimError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def code_table(figures):
    """{code: (rdiff_ohm, rdiff_hf_ohm, vcm_ratio)} for every code; a missing figure raises TrimError."""
    table = {}
    for code in CODES:
        row = []
        for quantity in ("rdiff_ohm", "rdiff_hf_ohm", "vcm_ratio"):
            name = f"{quantity}_code{code}"
            if name not in figures:
                raise TrimError(f"no figure {name}")
            row.append(figures[name])
        if row[0] <= 0 or row[1] <= 0:
            raise TrimError(f"code {code}: resistance {row[0]:.4g}, {row[1]:.4g} ohm is not positive")
        table[code] = tuple(row)
    extra = [code for name in figures for code in [int(CODE_FIGURE.match(name).group(2))]
             if code not in CODES]
    if extra:
        raise TrimError(f"figures for codes outside the trim: {sorted(set(extra))}")
    return table


# CHOICE

def choose(resistances, target=TARGET_OHM):
    """The code whose resistance is nearest the target, the lower code on a tie."""
    if not resistances:
        raise TrimError("no resistance to choose from")
    for code, ohms in resistances.items():
        if code not in CODES:
            raise TrimError(f"code {code!r} is outside the trim")
        if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
            raise TrimError(f"code {code}: resistance {ohms!r} is not a positive number")
    code = min(resistances, key=lambda k: (abs(resistances[k] - target), k))
    return code, resistances[code]


def measure(env, name="termination"):
    deck = trim_deck(env)
    try:
        with Session(env["dir"], deck, name) as session:
            log_path = session.log_path
    except SpiceError as error:
        raise TrimError(str(error)) from error
    return code_table(parse_figures(log_path.read_text(errors="replace").splitlines()))


def choose_trim(env):
    """(code, ohms) of the termination trim at env's corner, as a production trim would set it."""
    table = measure(env, name="termination_trim")
    return choose({code: row[0] for code, row in table.items()})


def main(argv=None):
    argparse.ArgumentParser(description="termination trim at one corner").parse_args(argv)
    try:
        env = environment(TrimError)
        table = measure(env)
        code, ohms = choose({k: row[0] for k, row in table.items()})
    except TrimError as error:
        print(f"termination: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"rdiff_ohm = {ohms:.4f}")
    print(f"rdiff_hf_ohm = {table[code][1]:.4f}")
    print(f"vcm_ratio = {table[code][2]:.5f}")
    for k, (low, high, _) in table.items():
        print(f"rdiff_ohm_code{k} = {low:.4f}")
        print(f"rdiff_hf_ohm_code{k} = {high:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
