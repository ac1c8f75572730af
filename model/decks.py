# =============================================================================
# decks.py  Block and whole-circuit decks of the model
# =============================================================================
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- bands ----
BANDS = {
    "lb": {"center": 28e9, "other": "hb", "split_pin": 2},
    "hb": {"center": 39e9, "other": "lb", "split_pin": 3},
}
SWEEP = (81, 15e9, 55e9)

# half range of the DC sweeps at the stage inputs (V)
STEP = 0.02

# the port sources of the block runs, in the order of the Y matrix; vcold
# drives the bypassed cold end of the secondary
PORTS = ["vin", "vfront", "vback", "vsec", "vout", "vcold"]


# rshunt gives the inactive cascode's inner nodes a path at rest, which the
# operating point needs with the steering arrays in place.
OPTIONS = ".option sparse rshunt=1e12"


class DeckError(Exception):
    pass


def top_level():
    """Body of spice/erraband.spice without its coil include, which decks give by path."""
    text = (ROOT / "spice" / "erraband.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def instance(text, name):
    """Tokens of one instance line of the top level."""
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == name:
            return tokens
    raise DeckError(f"the top level has no instance {name}")


def coil_values(band):
    """Lp, Ls, k and fc of a band's coupled coils, as the netlist gives them."""
    tokens = instance(top_level(), f"xnet_{band}")
    values = {}
    for token in tokens:
        match = re.fullmatch(r"(lp|ls|k|fc)=([-+0-9.eE]+)([pnug]?)", token)
        if match:
            scale = {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6, "g": 1e9}[match.group(3)]
            values[match.group(1)] = float(match.group(2)) * scale
    if set(values) != {"lp", "ls", "k", "fc"}:
        raise DeckError(f"xnet_{band} lacks one of lp, ls, k, fc: {' '.join(tokens)}")
    return values


def coil_inductance(name):
    """Inductance (H) of a single coil of the top level."""
    return coil(name)[0]


def coil(name):
    """Inductance (H) and the frequency of its quality factor (Hz) of a single coil."""
    values = {}
    for token in instance(top_level(), name):
        match = re.fullmatch(r"(l|fc)=([-+0-9.eE]+)([png])", token)
        if match:
            values[match.group(1)] = float(match.group(2)) * {"p": 1e-12, "n": 1e-9, "g": 1e9}[match.group(3)]
    if set(values) != {"l", "fc"}:
        raise DeckError(f"{name} lacks its inductance l= or its fc=")
    return values["l"], values["fc"]


def cut_top_level(band):
    """Top level with the band's primary and secondary split by 1 H chokes.

    The chokes carry the bias and open the RF path, so each block's port can be
    driven on its own through a 1 F capacitor while the rest of the circuit
    keeps its operating point.
    """
    text = top_level()
    split = instance(text, "xsplit")
    cascode = instance(text, f"xcas_{band}")
    pin = BANDS[band]["split_pin"]
    new_split = split[:pin] + ["pri_front"] + split[pin + 1:]
    new_cascode = [cascode[0], "pri_back", "sec_back"] + cascode[3:]
    lines = []
    rows = text.splitlines()
    for index, line in enumerate(rows):
        tokens = line.split()
        if tokens[:2] == [".subckt", "erraband"]:
            # the cut's ports are appended to this line, so it must hold every pin
            if index + 1 < len(rows) and rows[index + 1].startswith("+"):
                raise DeckError("the .subckt erraband line of the top level continues "
                                "on a '+' line; keep its pins on one line")
            line = " ".join([".subckt", "erraband_cut"] + tokens[2:]
                            + ["pri_front", "pri_back", "sec_back", f"vb4_{band}"])
        elif tokens[:1] == [".ends"]:
            line = ".ends erraband_cut"
        elif tokens[:1] == ["xsplit"]:
            line = " ".join(new_split)
        elif tokens[:1] == [f"xcas_{band}"]:
            line = " ".join(new_cascode)
        elif tokens[:1] == ["xlsh"]:
            line = " ".join(tokens[:2] + ["base_feed"] + tokens[3:]) + "\nvstep_base base1 base_feed dc 0"
        lines.append(line)
    chokes = [f"lcut_front pri_front pri_{band} 1",
              f"lcut_back  pri_back  pri_{band} 1",
              f"lcut_sec   sec_back  sec_feed 1",
              f"vstep_sec  sec_feed  sec_{band} dc 0"]
    at = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:at] + chokes + lines[at:])


def preamble(header, netlist):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coils.spice'}",
        f".include {ROOT / 'benches' / 'harness.inc'}",
    ])


def fixture(band, cut=False):
    """The benches' fixture from benches/harness.inc, drawn flat, its DUT cut at the primary if asked.

    The DUT line is the harness's own, so its pins follow the top level's.
    """
    text = (ROOT / "benches" / "harness.inc").read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(text) if line.startswith(".subckt erraband_fixture"))
        end = next(i for i, line in enumerate(text) if line.startswith(".ends erraband_fixture"))
    except StopIteration:
        raise DeckError("benches/harness.inc has no subcircuit erraband_fixture") from None
    body = [line for line in text[start + 1:end] if line.split()[:1] != ["xdut"]]
    duts = [line.split() for line in text[start + 1:end] if line.split()[:1] == ["xdut"]]
    if len(duts) != 1 or duts[0][-1] != "erraband":
        raise DeckError("erraband_fixture in benches/harness.inc needs one xdut line of erraband")
    dut = duts[0]
    if cut:
        dut = dut[:-1] + ["pri_front", "pri_back", "sec_back", "cold", "erraband_cut"]
    high, low = ("{vdd}", "0") if band == "lb" else ("0", "{vdd}")
    drives = ["vsupply supply 0 dc {vdd}", f"vlb lb_drive 0 dc {high}", f"vhb hb_drive 0 dc {low}"]
    drives += [f"vg{bit} g{bit}_drive 0 dc 0" for bit in range(4)]
    return "\n".join(drives + body + [" ".join(dut)])


def block_deck(band, header, netlist):
    """One AC run a port, each driving it with the others held at AC ground."""
    other = BANDS[band]["other"]
    count, start, stop = SWEEP
    sources = "\n".join([
        "vin    rfin       vss_in dc 0 ac 0",
        "cfront pri_front  port_front 1",
        "vfront port_front vss_in dc 0 ac 0",
        "cback  pri_back   port_back 1",
        "vback  port_back  vss_in dc 0 ac 0",
        "csec   sec_back   port_sec 1",
        f"vsec   port_sec   vss_{band} dc 0 ac 0",
        f"vout   rfout_{band} vss_{band} dc 0 ac 0",
        "ccold  cold       port_cold 1",
        f"vcold  port_cold  vss_{band} dc 0 ac 0",
        f"rother rfout_{other} vss_{other} 50",
    ])
    currents = " ".join(f"{port}_re {port}_im" for port in PORTS)
    runs = []
    for port in PORTS:
        lets = "\n".join(f"let {p}_re = -real(i({p}))\nlet {p}_im = -imag(i({p}))" for p in PORTS)
        runs.append(f"alter {port} ac = 1\nac lin {count} {start:g} {stop:g}\n{lets}\n"
                    f"wrdata drive_{band}_{port}.txt {currents}\nalter {port} ac = 0")
    sweeps = [
        f"dc v.xdut.vstep_base {-STEP:g} {STEP:g} {STEP / 40:g}",
        "let ic = i(l.xdut.lcut_front)",
        f"wrdata sweep_{band}_front.txt ic",
        f"dc v.xdut.vstep_sec {-STEP:g} {STEP:g} {STEP / 40:g}",
        f"let ic = -i(l.xdut.xlo_{band}.l1)",
        f"wrdata sweep_{band}_cascode.txt ic",
    ]
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *runs, *sweeps, ".endc"])
    return "\n".join([f"* model blocks, {band} mode", preamble(header, netlist), cut_top_level(band),
                      fixture(band, cut=True), sources, OPTIONS, control, ".end", ""])


def whole_deck(band, header, netlist):
    """S-parameters of the whole circuit, as sp_lb and sp_hb measure them."""
    other = BANDS[band]["other"]
    count, start, stop = SWEEP
    sources = "\n".join([
        "v1 rfin vss_in dc 0 ac 1 portnum 1 z0 50",
        f"v2 rfout_{band} vss_{band} dc 0 ac 0 portnum 2 z0 50",
        f"rother rfout_{other} vss_{other} 50 noisy=0",
    ])
    f0 = BANDS[band]["center"]
    control = "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"sp lin {count} {start:g} {stop:g}",
        "let s21_re = real(S_2_1)", "let s21_im = imag(S_2_1)",
        "let s11_re = real(S_1_1)", "let s11_im = imag(S_1_1)",
        f"wrdata whole_{band}.txt s21_re s21_im s11_re s11_im",
        f"noise v(rfout_{band}, vss_{band}) v1 lin 2 {f0:g} {f0 + 1e6:g}",
        "setplot noise1", "unset wr_vecnames",
        f"wrdata noise_whole_{band}.txt inoise_spectrum", ".endc"])
    return "\n".join([f"* model reference, whole circuit, {band} mode", preamble(header, netlist),
                      top_level(), fixture(band), sources, OPTIONS, control, ".end", ""])


def transfer_deck(band, header, netlist):
    """Node voltages and Q4's emitter current per volt of source EMF at the band centre, 50 ohm at both ends."""
    other = BANDS[band]["other"]
    f0 = BANDS[band]["center"]
    sources = "\n".join([
        "vsource source vss_in dc 0 ac 1",
        "rsource source rfin 50",
        f"rload rfout_{band} vss_{band} 50",
        f"rother rfout_{other} vss_{other} 50",
    ])
    names = {"base": "v(xdut.base1)", "secondary": f"v(xdut.sec_{band})",
             "output": f"v(rfout_{band}, vss_{band})", "emitter": f"i(l.xdut.xle4_{band}.l1)",
             "collector": f"v(xdut.coll_{band}, vss_{band})"}
    lets = "\n".join(f"let {name}_re = real({node})\nlet {name}_im = imag({node})"
                      for name, node in names.items())
    columns = " ".join(f"{name}_re {name}_im" for name in names)
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                          f"ac lin 2 {f0:g} {f0 + 1e6:g}", lets, f"wrdata transfer_{band}.txt {columns}",
                          ".endc"])
    return "\n".join([f"* model transfer, {band} mode", preamble(header, netlist), top_level(),
                      fixture(band), sources, OPTIONS, control, ".end", ""])


def noise_front_deck(band, header, netlist):
    """Input-referred noise of the front stage into a short at the primary."""
    other = BANDS[band]["other"]
    f0 = BANDS[band]["center"]
    sources = "\n".join([
        "vsource source vss_in dc 0 ac 1",
        "rsource source rfin 50 noisy=0",
        "cfront  pri_front sense 1",
        "rsense  sense vss_in 1 noisy=0",
        "cback   pri_back port_back 1",
        "vback   port_back vss_in dc 0",
        "csec    sec_back port_sec 1",
        f"vsec    port_sec vss_{band} dc 0",
        f"rload   rfout_{band} vss_{band} 50 noisy=0",
        f"rother  rfout_{other} vss_{other} 50 noisy=0",
    ])
    control = "\n".join([".control", "set wr_singlescale",
                          f"noise v(sense, vss_in) vsource lin 2 {f0:g} {f0 + 1e6:g}",
                          "setplot noise1", f"wrdata noise_front_{band}.txt inoise_spectrum", ".endc"])
    return "\n".join([f"* model front-stage noise, {band} mode", preamble(header, netlist),
                      cut_top_level(band), fixture(band, cut=True), sources, OPTIONS, control,
                      ".end", ""])


def noise_back_deck(band, header, netlist, front_admittance):
    """Input noise current of the coils and cascode at the primary, fed as the front stage feeds it.

    A unit current source drives the primary beside the front stage's output
    admittance, drawn from noiseless parts. Its conductance is a VCCS because
    it can be slightly negative at the band centre.
    """
    other = BANDS[band]["other"]
    f0 = BANDS[band]["center"]
    w = 2 * 3.141592653589793 * f0
    conductance, susceptance = front_admittance.real, front_admittance.imag
    if susceptance >= 0:
        reactive = f"cfront_out feed vss_in {susceptance / w:.6e}"
    else:
        reactive = f"lfront_out feed vss_in {-1 / (w * susceptance):.6e}"
    sources = "\n".join([
        "vin     rfin vss_in dc 0",
        "cfront  pri_front port_front 1",
        "vfront  port_front vss_in dc 0",
        "isource vss_in feed dc 0 ac 1",
        f"gfront_out feed vss_in feed vss_in {conductance:.6e}",
        reactive,
        "cfeed   feed pri_back 1",
        "rfeed   feed vss_in 1e9 noisy=0",
        f"rload   rfout_{band} vss_{band} 50 noisy=0",
        f"rother  rfout_{other} vss_{other} 50 noisy=0",
    ])
    top = cut_top_level(band).replace(f"lcut_back  pri_back  pri_{band} 1",
                                      f"vjoin_back pri_back pri_{band} dc 0")
    top = top.replace("lcut_sec   sec_back  sec_feed 1", "vjoin_sec  sec_back  sec_feed dc 0")
    control = "\n".join([".control", "set wr_singlescale",
                          f"noise v(rfout_{band}, vss_{band}) isource lin 2 {f0:g} {f0 + 1e6:g}",
                          "setplot noise1", f"wrdata noise_back_{band}.txt inoise_spectrum", ".endc"])
    return "\n".join([f"* model cascode-stage noise, {band} mode", preamble(header, netlist), top,
                      fixture(band, cut=True), sources,
                      OPTIONS, control, ".end", ""])


def states_deck(band, header, netlist):
    """S21 over the sweep and the noise at the band centre in each gain state.

    The emitter coil's current at rest in state 0 is the array's current.
    """
    other = BANDS[band]["other"]
    count, start, stop = SWEEP
    f0 = BANDS[band]["center"]
    sources = "\n".join([
        "v1 rfin vss_in dc 0 ac 1 portnum 1 z0 50",
        f"v2 rfout_{band} vss_{band} dc 0 ac 0 portnum 2 z0 50",
        f"rother rfout_{other} vss_{other} 50 noisy=0",
    ])
    bits = "\n".join(f"compose bit{bit} values " + " ".join(str(state >> bit & 1) for state in range(9))
                     for bit in range(4))
    levels = "\n".join(f"  let level{bit} = high * bit{bit}[$state]\n  alter vg{bit} dc = $&level{bit}"
                       for bit in range(4))
    control = "\n".join([
        ".control", "set wr_singlescale",
        "setplot const", "let high = @vsupply[dc]", bits,
        "foreach state 0 1 2 3 4 5 6 7 8", levels,
        "  op",
        f"  let emitter_ma = 1000 * i(l.xdut.xle4_{band}.l1)",
        "  set wr_vecnames",
        f"  wrdata states_op_{band}_{{$state}}.txt emitter_ma",
        f"  sp lin {count} {start:g} {stop:g}",
        "  let s21_re = real(S_2_1)", "  let s21_im = imag(S_2_1)",
        f"  wrdata states_{band}_{{$state}}.txt s21_re s21_im",
        "  unset wr_vecnames",
        f"  noise v(rfout_{band}, vss_{band}) v1 lin 2 {f0:g} {f0 + 1e6:g}",
        "  setplot previous",
        f"  wrdata states_noise_{band}_{{$state}}.txt inoise_spectrum",
        "end", ".endc"])
    return "\n".join([f"* model reference, gain states, {band} mode", preamble(header, netlist),
                      top_level(), fixture(band), sources, OPTIONS, control, ".end", ""])


def unit_deck(band, header, current):
    """Base-collector capacitance of one array unit at its rest point, at the band centre.

    The unit's base sits on its cascode's supply and its collector reaches the
    same supply through Lo, so it works at zero base-collector bias. The
    collector is driven and the base current read, the emitter fed at the
    unit's share of the array current.
    """
    f0 = BANDS[band]["center"]
    return "\n".join([
        f"* model unit, {band} mode",
        f".include {header}",
        "vsupply vcc 0 dc 1.5",
        "vcoll   coll vcc dc 0 ac 1",
        "vbase   base vcc dc 0",
        f"iemit   emit 0 dc {current:.6g}",
        "xunit   coll base emit 0 npn13G2 Nx=1",
        OPTIONS,
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"ac lin 2 {f0:g} {f0 + 1e6:g}",
        f"let cbc_ff = imag(i(vbase)) / (2 * pi * {f0:g}) * 1e15",
        f"wrdata unit_{band}.txt cbc_ff",
        ".endc", ".end", ""])
