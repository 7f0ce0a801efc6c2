# =============================================================================
# blocks.py            HODEC block simulations for the model parameters
# =============================================================================
"""Block decks at the corner whose results become the model's parameter file.

The noise figures are estimates from .noise at the operating point and from
kT/C, because ngspice has no periodic noise analysis.
"""
import math
import re
from collections import deque
from pathlib import Path

import numpy as np

from . import measure, transfer
from .ngspice import ROOT, SimulationError, finish, start

BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15
TEST_HZ       = 1e6          # capacitance measurement frequency
SWING_SIDE    = 0.23         # V a side where the preamplifier compression is taken
NOISE_LOW_HZ  = 10e3         # below this the reset and the demodulator remove preamplifier noise
FLICKER_HZ    = 10.0
WHITE_HZ      = 1e6          # integrator input, white above its flicker corner
MINUTES       = 10
BENCH_LOAD    = 7.6e-12      # bridge arms and pad on each input, as in ota_ac
OFFSET_PLATES = 63
VX_WIRE       = 30e-15       # wire load estimate on VX in the core
DAC_STOP      = 80e-6        # reference loop settled from rest, 41 us at tt
DAC_FROM      = 70e-6        # sixteen clocks, a whole number of loop ripple periods


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def subckt(netlist_text, name):
    """Device lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", netlist_text)
    if not match:
        raise SimulationError(f"no .subckt {name} in the netlist")
    text = re.sub(r"\n\+", " ", match.group(0))
    return [line.strip() for line in text.splitlines()[1:] if line.strip() and not line.startswith("*")]


def device(lines, name):
    for line in lines:
        if line.split()[0].lower() == name.lower():
            return line
    raise SimulationError(f"no device {name} in the netlist")


def mim_size(line):
    """W and L of a MIM capacitor line, in um."""
    width = re.search(r"(?i)\bw\s*=\s*([0-9.eE+-]+)", line)
    length = re.search(r"(?i)\bl\s*=\s*([0-9.eE+-]+)", line)
    if "cap_mim" not in line or not width or not length:
        raise SimulationError(f"not a sized MIM capacitor: {line}")
    return float(width[1]), float(length[1])


def chain_ratio(lines, top, tap_high, tap_low, bottom):
    """Share of a resistor string's drop between two taps, counted in resistors."""
    graph = {}
    for line in lines:
        fields = line.split()
        if fields[0].upper().startswith("XR"):
            graph.setdefault(fields[1], []).append(fields[2])
            graph.setdefault(fields[2], []).append(fields[1])

    def distance(source, target):
        seen, queue = {source: 0}, deque([source])
        while queue:
            node = queue.popleft()
            for other in graph.get(node, []):
                if other not in seen:
                    seen[other] = seen[node] + 1
                    queue.append(other)
        if target not in seen:
            raise SimulationError(f"no resistor path from {source} to {target}")
        return seen[target]

    return distance(tap_high, tap_low) / distance(top, bottom)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def capacitor_deck(setup, sizes):
    lines = ["model capacitors at the corner", *setup.includes()]
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} n{index} 0 dc 0 ac 1",
                  f"xc{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length} mf=1 m=1"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {TEST_HZ:g} {TEST_HZ:g}"]
    for index in range(len(sizes)):
        lines.append(f'let c{index} = abs(imag(i(v{index})))/(2*pi*{TEST_HZ:g})')
        lines.append(f'echo "capacitor_{index} = $&c{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def preamp_deck(setup):
    """The preamplifier with its gain arrays at g = 32, offset array at code 0
    and demodulator load, closed as in the ota_ac bench."""
    return "\n".join([
        "model preamplifier gain, bandwidth and noise",
        *setup.includes(),
        ".param voff=0",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vrefs vrefs 0 0.9",
        "rref vrefs vref 50",
        "vcms vcms 0 dc 0.9",
        "rcm vcms vcm 100",
        "iib vdd ib 2u",
        "rib vdd ib 100meg",
        "vcka cka 0 0",
        "vckab ckab 0 {vdd}",
        "vckb ckb 0 {vdd}",
        "vckbb ckbb 0 0",
        "vrst rst 0 0",
        "vrstb rstb 0 {vdd}",
        "vg5 g5 0 {vdd}",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "xota vdd vss inp inn ap an vcm ib cka ckab ckb ckbb preamp_ota",
        "xgp inn bp g5 low low low low low rst rstb vdd vss gain_array",
        "xgn inp bn g5 low low low low low rst rstb vdd vss gain_array",
        "xoff inp inn vref low high low low low low low low low vdd vss offset_array",
        "cbrp inp 0 4p",
        "cbrn inn 0 4p",
        "cpadp inp 0 3.6p",
        "cpadn inn 0 3.6p",
        "rrefp ap vcm {1/(20f*1.6meg)}",
        "rrefn an vcm {1/(20f*1.6meg)}",
        "rdmp bp dmp 300",
        "cdm dmp dmn 1p",
        "rdmn bn dmn 300",
        "vpp bp ap dc 0 ac 1",
        "vpn bn an dc 0 ac -1",
        # The output offset moves the operating point for the compression figure.
        "voffp inn fbp {-voff}",
        "voffn inp fbn {voff}",
        "lfbp bp fbp 1g",
        "lfbn bn fbn 1g",
        "ecmfb cmref 0 vol='v(ib)+(v(ap)+v(an))/2-v(vcm)'",
        "lcmfb cmref xota.cmfb 1g",
        "vnoise nref 0 dc 0 ac 1",
        "rnoise nref 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        "let vos = v(ap)-v(an)",
        'echo "preamp_offset = $&vos"',
        "ac lin 1 1 1",
        "let gain = abs((v(ap)-v(an))/(v(inp)-v(inn)))",
        'echo "preamp_open_gain = $&gain"',
        # .noise needs the sparse solver, not KLU.
        f"noise v(ap,an) vnoise dec 20 {NOISE_LOW_HZ:g} 1g",
        'echo "preamp_noise_total = $&onoise_total"',
        f"alterparam voff={SWING_SIDE}",
        "reset",
        "op",
        "let swing = (v(ap)-v(an))/2",
        'echo "preamp_swing = $&swing"',
        "ac lin 1 1 1",
        "let gain_swing = abs((v(ap)-v(an))/(v(inp)-v(inn)))",
        'echo "preamp_open_gain_swing = $&gain_swing"',
        ".endc",
        ".end",
    ]) + "\n"


def integrator_deck(setup, folder):
    """The integrator closed at DC as in the integ_ac bench, and a second copy
    in open loop for the output swing."""
    return "\n".join([
        "model integrator gain, offset, swing and noise",
        *setup.includes(),
        "vdd vdd 0 {vdd}",
        "vcm cmsrc 0 dc 0.9 ac 1",
        "rcm cmsrc vcm 1k",
        "ibias vdd ib 2u",
        "ribias vdd ib 10meg",
        "vrst rst 0 0",
        "vrstb rstb 0 {vdd}",
        "xint vx vint vcm ib rst rstb vdd 0 integrator",
        "ccmp vint 0 50f",
        "lfb vint vx 1g",
        "cgnd vx 0 1",
        "ibias2 vdd ib2 2u",
        "ribias2 vdd ib2 10meg",
        "vsweep vx2 0 0.9",
        "xopen vx2 vint2 vcm ib2 rst rstb vdd 0 integrator",
        "ccmp2 vint2 0 50f",
        ".control",
        "set num_threads=1",
        "op",
        "let offset = v(vx)-v(vcm)",
        'echo "integrator_offset = $&offset"',
        "let cx = @m.xint.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]",
        'echo "integrator_gate_capacitance = $&cx"',
        "ac dec 40 1 1g",
        "let loop = abs(v(vint)/v(vcm))",
        "meas ac gain find loop at=1",
        "meas ac gbw when loop=1 fall=1",
        'echo "integrator_open_gain = $&gain"',
        'echo "integrator_gbw = $&gbw"',
        "dc vsweep 0.7 1.1 1m",
        "let top = maximum(v(vint2))",
        "let bottom = minimum(v(vint2))",
        'echo "integrator_swing_high = $&top"',
        'echo "integrator_swing_low = $&bottom"',
        # .noise needs the sparse solver, not KLU.
        "noise v(vint) vcm dec 20 1 100meg",
        "setplot previous",
        f"wrdata {folder / 'integrator_noise.txt'} inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def slope_deck(setup, folder, lines, current):
    """The up and down slope sources with the gate of their PMOS stacks set
    for the slope current, so that each source's own noise is read apart from
    the reference loop's, which loop_deck reads. The cascodes are held fully
    on, because their noise is small against the long source stacks they sit
    on. Any degeneration resistor under a stack (a device named XR) is copied
    with it."""
    gate = device(lines, "XMU1").split()[2]
    up_drain = device(lines, "XMUC").split()[1]
    down_drain = device(lines, "XMDC").split()[1]
    pattern = re.compile(r"(?i)^X(M(U|K|N|D)[0-9C]|R(U|K|N|D)[0-9]*)\s")
    rename = {"VDD": "vdd", "VSS": "0", gate: "gate", "VCP": "0", "VCN": "vdd", up_drain: "uout", down_drain: "dout"}
    copied = []
    for line in lines:
        if pattern.match(line):
            fields = line.split()
            count = 3 if fields[0].upper().startswith("XR") else 4
            nodes = [rename.get(node, f"s_{node}") for node in fields[1:count + 1]]
            copied.append(" ".join([f"x{fields[0]}", *nodes, *fields[count + 1:]]))
    if len(copied) < 12:
        raise SimulationError(f"slope sources: found {len(copied)} devices, expected the up and down stacks")
    return "\n".join([
        "model slope current noise",
        *setup.includes(),
        "vdd vdd 0 {vdd}",
        "vgate gate 0 1",
        "vx vx 0 0.9",
        "vmu uout vx 0",
        "vmd vx dout 0",
        "hup uprobe 0 vmu 1",
        "hdown dprobe 0 vmd 1",
        "vnoise nref 0 dc 0 ac 1",
        "rnoise nref 0 1k",
        *copied,
        ".control",
        "set num_threads=1",
        "dc vgate 0 1.8 1m",
        f"meas dc vset when i(vmu)={current:g} cross=1",
        # the sources' transconductance from their shared gate, which turns
        # the reference loop's gate noise into current
        "let gmu = abs(deriv(i(vmu)))",
        "meas dc slope_gm find gmu when i(vmu)=" + f"{current:g} cross=1",
        # a variable, since the vector stays behind in the dc plot
        "set gm_found = $&slope_gm",
        "alter vgate dc=$&vset",
        "op",
        "let iup = i(vmu)",
        "let idown = i(vmd)",
        'echo "slope_up_current = $&iup"',
        'echo "slope_down_current = $&idown"',
        'echo "slope_gm = $gm_found"',
        # .noise needs the sparse solver, not KLU.
        "noise v(uprobe) vnoise dec 20 1 10meg",
        "setplot previous",
        f"wrdata {folder / 'slope_up_noise.txt'} onoise_spectrum",
        "noise v(dprobe) vnoise dec 20 1 10meg",
        "setplot previous",
        f"wrdata {folder / 'slope_down_noise.txt'} onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


LOOP_SWITCHED = re.compile(r"(?i)^X(MS[0-9]|CR|MD(A|B|K|Q))")   # SC resistor and the chopper's divider


def loop_deck(setup, folder, lines):
    """The closed reference loop of slope_dac at its operating point, for the
    noise on the gate that both slope sources mirror.

    ngspice has no periodic noise analysis, so the switched-capacitor
    resistor is replaced by the resistor it stands for, 1 / (f CR), whose
    thermal noise 4kT/R is what the sampled resistor gives below half the
    clock, and the chopper's divider is replaced by a fixed state. The deck
    writes each device's share of the gate noise, so that loop_noise can
    leave out the flicker of the devices that the chopper swaps, which it
    moves to half the clock rate. The bench reference, the common mode and
    the bias current come through the same source impedances as in
    dac_deck.
    """
    gate = device(lines, "XMU1").split()[2]
    node = device(lines, "XMRC").split()[1]     # the filter node that the resistor discharges
    ports = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "VX": "vx", "VCM": "vcm", "UP": "vdd", "UPB": "0",
             "DN": "0", "DNB": "vdd", "IB": "ib", "Q": "vdd", "QB": "0"}
    copied = []
    for line in lines:
        name = line.split()[0]
        if not name.upper().startswith("X") or LOOP_SWITCHED.match(name):
            continue
        fields = line.split()
        count = 2 if name.upper().startswith("XC") else (3 if name.upper().startswith("XR") else 4)
        nodes = [ports.get(item, f"s_{item}") for item in fields[1:count + 1]]
        copied.append(" ".join([f"x{name}", *nodes, *fields[count + 1:]]))
    resistance = 1 / (transfer.CLOCK_HZ * transfer.CR)
    return "\n".join([
        "model reference loop noise",
        *setup.includes(),
        "vdd vdd 0 {vdd}",
        "vrefs refsrc 0 0.9",
        "rref refsrc vref 1k",
        "vcms cmsrc 0 0.9",
        "rcm cmsrc vcm 1k",
        "vx vx 0 0.9",
        "ibdac vdd ib 2u",
        "rbdac vdd ib 10meg",
        f"rsc s_{node} 0 {resistance:.6g}",
        "vnoise nref 0 dc 0 ac 1",
        "rnoise nref 0 1k",
        *copied,
        ".control",
        "set num_threads=1",
        "op",
        "let iloop = i(vx)",
        'echo "loop_up_current = $&iloop"',
        # .noise needs the sparse solver, not KLU.
        # one summary a point: every device's share of the gate noise
        f"noise v(s_{gate}) vnoise dec 10 1 10meg 1",
        "setplot noise1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {folder / 'loop_gate_noise.txt'} all",
        ".endc",
        ".end",
    ]) + "\n"


def dac_deck(setup):
    """The running reference loop of slope_dac, with the up source steered
    into VX and the down source steered to VCM, so that both currents are
    read in one run. The integrator holds VX in reset, as in iref_step."""
    return "\n".join([
        "model slope currents of the running reference loop",
        *setup.includes(),
        f".param tclk={transfer.CLOCK_PERIOD:g}",
        "vdd vdd 0 {vdd}",
        "vrefs refsrc 0 0.9",
        "rref refsrc vref 1k",
        "vcms cmsrc 0 0.9",
        "rcm cmsrc cmsns 1k",
        "vcmsns cmsns vcm 0",
        "ibdac vdd ibd 2u",
        "rbdac vdd ibd 10meg",
        "ibint vdd ibi 2u",
        "rbint vdd ibi 10meg",
        "vcka ckasrc 0 pulse(0 {vdd} 5n 1n 1n {tclk/2-12n} {tclk})",
        "vckab ckabsrc 0 pulse({vdd} 0 5n 1n 1n {tclk/2-12n} {tclk})",
        "vckb ckbsrc 0 pulse(0 {vdd} {tclk/2+5n} 1n 1n {tclk/2-12n} {tclk})",
        "vckbb ckbbsrc 0 pulse({vdd} 0 {tclk/2+5n} 1n 1n {tclk/2-12n} {tclk})",
        "rcka ckasrc cka 1k",
        "rckab ckabsrc ckab 1k",
        "rckb ckbsrc ckb 1k",
        "rckbb ckbbsrc ckbb 1k",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "vrst rst 0 {vdd}",
        "vrstb rstb 0 0",
        "xdac vref vxd vcm up upb dn dnb cka ckab ckb ckbb ibd vdd 0 slope_dac",
        "vxsns vxd vx 0",
        f"cvx vx 0 {VX_WIRE:g}",
        "xint vx vint vcm ibi rst rstb vdd 0 integrator",
        "ccmp vint 0 50f",
        ".control",
        "set num_threads=1",
        "save i(vxsns) i(vcmsns)",
        f"tran 2n {DAC_STOP * 1e6:g}u 0 20n",
        f"meas tran slope_up_running avg i(vxsns) from={DAC_FROM * 1e6:g}u to={DAC_STOP * 1e6:g}u",
        f"meas tran slope_down_running avg i(vcmsns) from={DAC_FROM * 1e6:g}u to={DAC_STOP * 1e6:g}u",
        'echo "slope_up_running = $&slope_up_running"',
        'echo "slope_down_running = $&slope_down_running"',
        ".endc",
        ".end",
    ]) + "\n"


def ota_deck(setup):
    """The ota_ac bench up to its common-mode loop, for the differential loop
    crossovers in tracking and in reset."""
    text = (ROOT / "benches/ota_ac.sp").read_text()
    lines = text[:text.index("* Common-mode loop")].splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    # Ten points a decade find the crossovers to about 1%, enough for time
    # constants whose residues are far below the span, at a quarter of the cost.
    body = [line.replace("ac dec 40 1 1g", "ac dec 10 1 1g") for line in body]
    return "\n".join([lines[0], *setup.includes(), *body, ".endc", ".end"]) + "\n"


def comparator_deck(setup):
    """The comparator bench up to its coarse trip point.

    The coarse ramp moves 1.5 mV a strobe, so the trip is found to within one
    ramp step of the bench's offset_mv at a quarter of its run time. The
    model needs no more, because the trip point only shifts the integrator's
    operating point.
    """
    text = (ROOT / "benches/comparator.sp").read_text()
    cut = text.index("* Offset from a fine ramp")
    body = [line for line in text[:cut].splitlines() if not line.lower().startswith(".include")]
    title, rest = body[0], body[1:]
    return "\n".join([title, *setup.includes(), *rest, "let trip_mv = 1e3*$coarse",
                      'echo "coarse_trip_mv = $&trip_mv"', ".endc", ".end"]) + "\n"


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(text, names):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"block run printed no {', '.join(missing)}")
    return found


def spectrum(path):
    """Frequency and power density columns of a wrdata file of a noise density."""
    if not Path(path).exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise SimulationError(f"{path} holds no spectrum")
    return data[:, 0], data[:, 1] ** 2


def split_flicker(frequency, density, white_hz):
    """White density at white_hz (unit^2/Hz) and flicker coefficient K (unit^2, S = K/f).

    The flicker part is what the density at 10 Hz holds above its floor, the
    least density of the spectrum.
    """
    white = float(np.interp(white_hz, frequency, density))
    low = float(np.interp(FLICKER_HZ, frequency, density))
    floor = float(np.min(density))
    if not (white > 0 and floor > 0 and low >= floor):
        raise measure.MeasureError(f"noise density is not flicker over a floor: {low:.3g} at {FLICKER_HZ:g} Hz, "
                                   f"floor {floor:.3g}")
    return white, (low - floor) * FLICKER_HZ


# Devices whose flicker the loop amplifier's chopper moves to the chopping
# frequency: the two tail sources that the tail switches swap and the two
# load sources that the load switches swap, with the switches themselves
# (gate on Q or QB). Their thermal noise stays in the band.
CHOPPED  = ("XM1", "XM8", "XM6", "XM7")
OWN      = re.compile(r"(?i)^X(M(U|K|N|D)([0-9C]|N[0-9]|P[0-9])|R(U|K|N|D)[0-9]*)$")   # in slope_deck


def loop_noise(path, lines, gm, pulse_hz):
    """The reference loop's share of the slope current, from loop_deck's device summary.

    Returns the low-frequency density of its thermal part (A^2/Hz on the up
    current), the frequency where that falls to half (the loop's noise
    bandwidth), the flicker coefficient K (A^2) of the devices that are not
    chopped, and the density at the pulse rate. The sources' own devices are
    left out, since slope_deck reads them. ngspice names a transistor's
    shares onoise.m.<instance>.<model>.<part> and a resistor's
    onoise_<instance>, with _thermal and _1overf parts; every resistor here
    has only thermal noise, and the switched-capacitor resistor rsc must be
    among them.
    """
    switches = {line.split()[0].upper() for line in lines
                if line.upper().startswith("XM") and line.split()[2].upper() in ("Q", "QB")}
    names = {line.split()[0].upper() for line in lines}
    missing = [name for name in CHOPPED if name not in names]
    if missing or len(switches) < 4:
        raise SimulationError(f"reference loop: chopped devices {', '.join(missing) or 'switches'} not found in slope_dac")
    chopped = switches | set(CHOPPED)
    if not Path(path).exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 10:
        raise SimulationError(f"{path}: {data.shape[1]} columns against {len(header)} names")
    frequency = data[:, 0]
    thermal = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    counted, seen_sc = 0, False
    for column, name in enumerate(header):
        parts = name.split(".")
        if name.startswith("onoise.") and len(parts) > 1 and parts[1] == "m":
            if len(parts) < 4:
                raise SimulationError(f"{path}: unread noise vector {name}")
            device_name = parts[2][1:].upper()          # the deck adds an x to each copied name
            part = parts[4] if len(parts) > 4 else None
            if part is None or OWN.match(device_name):
                continue
            density = data[:, column] ** 2
            if part == "1overf":
                if device_name not in chopped:
                    flicker += density
            else:
                thermal += density
            counted += 1
        elif name.startswith("onoise_r") and not name.endswith(("_thermal", "_1overf")):
            resistor = name[len("onoise_"):].split(".")
            own = len(resistor) > 1 and OWN.match(resistor[1][1:])
            if resistor[0] != "rnoise" and not own:     # rnoise only closes the dummy input
                thermal += data[:, column] ** 2
                counted += 1
                seen_sc = seen_sc or resistor[0] == "rsc"
    if not seen_sc:
        raise SimulationError(f"{path}: no noise of the switched-capacitor resistor rsc")
    if counted < 10:
        raise SimulationError(f"{path}: only {counted} noise contributions read")
    thermal, flicker = gm ** 2 * thermal, gm ** 2 * flicker
    plateau = float(np.interp(FLICKER_HZ, frequency, thermal))
    below = np.nonzero((thermal <= plateau / 2) & (frequency > FLICKER_HZ))[0]
    if plateau <= 0 or below.size == 0:
        raise measure.MeasureError(f"{path}: the loop's thermal noise does not roll off below 10 MHz")
    bandwidth = float(frequency[below[0]])
    return plateau, bandwidth, float(np.interp(FLICKER_HZ, frequency, flicker)) * FLICKER_HZ, \
        float(np.interp(pulse_hz, frequency, thermal + flicker))


class Blocks:
    """Starts the block decks, then collects their figures as model parameters."""

    def __init__(self, setup):
        self.setup = setup
        self.folder = setup.folder
        text = Path(setup.netlist).read_text()
        self.demod = subckt(text, "demod")
        self.integrator = subckt(text, "integrator")
        self.gain_array = subckt(text, "gain_array")
        self.offset_array = subckt(text, "offset_array")
        self.slope = subckt(text, "slope_dac")
        self.sizes = {
            "demod": mim_size(device(self.demod, "XC1")),
            "integrator": mim_size(device(self.integrator, "XC2")),
            "gain_unit": mim_size(next(line for line in self.gain_array if "cap_mim" in line)),
            "offset_plate": mim_size(next(line for line in self.offset_array if "cap_mim" in line)),
        }
        self.gain_units = sum(1 for line in self.gain_array if "cap_mim" in line and line.split()[2].upper() == "OUT")
        self.offset_swing = chain_ratio(self.offset_array, "VREF", "HI", "LO", "VSS")
        self.texts = {}
        self.comparator = None
        self.loop_pulse = None      # the reference loop's density at the pulse rate, which the model leaves out

    def start(self, slope_current):
        decks = {
            "capacitors": capacitor_deck(self.setup, list(self.sizes.values())),
            "preamp": preamp_deck(self.setup),
            "ota": ota_deck(self.setup),
            "integrator": integrator_deck(self.setup, self.folder),
            "slope": slope_deck(self.setup, self.folder, self.slope, slope_current),
            "loop": loop_deck(self.setup, self.folder, self.slope),
            "dac": dac_deck(self.setup),
        }
        # one at a time, beside the comparator and the front-end session
        for name, deck in decks.items():
            process, log = start(deck, self.setup, f"block_{name}")
            self.texts[name] = finish(process, log, MINUTES)

    def start_comparator(self):
        self.comparator = start(comparator_deck(self.setup), self.setup, "block_comparator")

    def collect(self, name, names):
        if name == "comparator" and name not in self.texts:
            self.texts[name] = finish(*self.comparator, MINUTES)
        if name not in self.texts:
            raise SimulationError(f"the {name} deck was not run")
        return figures(self.texts[name], names)

    def parameters(self):
        """Parameter entries from the finished decks."""
        kelvin = self.setup.temp + KELVIN
        caps = self.collect("capacitors", [f"capacitor_{index}" for index in range(len(self.sizes))])
        cs, cint, unit, plate = (caps[f"capacitor_{index}"] for index in range(4))
        preamp = self.collect("preamp", ["preamp_offset", "preamp_open_gain", "preamp_swing",
                                         "preamp_open_gain_swing", "preamp_noise_total"])
        ota = self.collect("ota", ["ugf_track_ph1", "ugf_track_ph0", "ugf_reset"])
        integrator = self.collect("integrator", ["integrator_offset", "integrator_gate_capacitance",
                                                 "integrator_open_gain", "integrator_gbw",
                                                 "integrator_swing_high", "integrator_swing_low"])
        slope = self.collect("slope", ["slope_up_current", "slope_down_current", "slope_gm"])
        loop = self.collect("loop", ["loop_up_current"])
        dac = self.collect("dac", ["slope_up_running", "slope_down_running"])
        comparator = self.collect("comparator", ["coarse_trip_mv"])

        # preamplifier, loaded by the ota_ac bridge arms and pads and the offset plates
        input_cap = BENCH_LOAD + OFFSET_PLATES * plate
        gain_mid = (self.gain_units + 32) * unit
        track_tau = 1 / (2 * math.pi * min(ota["ugf_track_ph1"], ota["ugf_track_ph0"]))
        reset_tau = 1 / (2 * math.pi * ota["ugf_reset"])
        if abs(preamp["preamp_swing"] - SWING_SIDE) > 0.02:
            raise measure.MeasureError(f"preamplifier output offset reached {preamp['preamp_swing']:.3f} V a side, "
                                       f"not {SWING_SIDE} V")
        compression = 1 - preamp["preamp_open_gain_swing"] / preamp["preamp_open_gain"]

        # integrator
        node_cap = integrator["integrator_gate_capacitance"] + VX_WIRE
        share = cint / (cint + cs + node_cap)
        frequency, density = spectrum(self.folder / "integrator_noise.txt")
        white, flicker = split_flicker(frequency, density, WHITE_HZ)
        dump_noise = math.sqrt(white * math.pi / 2 * integrator["integrator_gbw"] * share)

        # slope sources: each source's own devices with their gate held, and
        # the reference loop's gate noise, which both mirror, through their gm
        pulse_hz = transfer.CLOCK_HZ / 2
        up_white, up_flicker = split_flicker(*spectrum(self.folder / "slope_up_noise.txt"), pulse_hz)
        down_white, down_flicker = split_flicker(*spectrum(self.folder / "slope_down_noise.txt"), pulse_hz)
        loop_low, loop_bandwidth, loop_flicker, self.loop_pulse = loop_noise(
            self.folder / "loop_gate_noise.txt", self.slope, slope["slope_gm"], pulse_hz)
        expected = transfer.VREF * transfer.CLOCK_HZ * transfer.CR / transfer.MIRROR
        if not 0.8 < abs(loop["loop_up_current"]) / expected < 1.25:
            raise measure.MeasureError(f"reference loop noise deck: the up current is {loop['loop_up_current']:.3g} A, "
                                       f"not near {expected:.3g} A, so its operating point is wrong")

        return {
            "vref":                          transfer.VREF,
            "common_mode":                   transfer.VREF,
            "offset_step":                   plate * self.offset_swing,
            "gain_capacitor_fixed":          self.gain_units * unit,
            "gain_capacitor_unit":           unit,
            "preamp_input_capacitance":      input_cap,
            "preamp_open_gain":              preamp["preamp_open_gain"],
            "preamp_compression":            compression,
            "preamp_track_time_constant":    track_tau,
            "preamp_reset_time_constant":    reset_tau,
            "preamp_offset":                 preamp["preamp_offset"],
            "preamp_noise":                  preamp["preamp_noise_total"],
            "preamp_reset_noise":            math.sqrt(2 * BOLTZMANN * kelvin * input_cap) / gain_mid,
            "demod_capacitor":               cs,
            "demod_noise":                   math.sqrt(2 * BOLTZMANN * kelvin / cs),
            "dac_up_current":                abs(dac["slope_up_running"]),
            "dac_down_current":              abs(dac["slope_down_running"]),
            "dac_up_noise_density":          up_white,
            "dac_down_noise_density":        down_white,
            "dac_up_flicker":                up_flicker,
            "dac_down_flicker":              down_flicker,
            "dac_loop_noise_density":        loop_low,
            "dac_loop_bandwidth":            loop_bandwidth,
            "dac_loop_flicker":              loop_flicker,
            "integrator_capacitor":          cint,
            "integrator_node_capacitance":   node_cap,
            "integrator_open_gain":          integrator["integrator_open_gain"],
            "integrator_offset":             integrator["integrator_offset"],
            "integrator_swing_low":          integrator["integrator_swing_low"],
            "integrator_swing_high":         integrator["integrator_swing_high"],
            "integrator_noise":              dump_noise,
            "integrator_flicker":            flicker,
            "comparator_offset":             comparator["coarse_trip_mv"] * 1e-3,
        }, {"slope_up_current": abs(slope["slope_up_current"]), "slope_down_current": abs(slope["slope_down_current"])}
