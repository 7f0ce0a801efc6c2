# =============================================================================
# test_blocks.py       netlist reading and noise split of the model decks
# =============================================================================
import math

import numpy as np
import pytest

from hodec import blocks, measure
from hodec.ngspice import SimulationError


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def test_mim_size_reads_width_and_length():
    line = "XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.5 MF=1 m=1"
    assert blocks.mim_size(line) == (22.21, 22.5)


def test_mim_size_refuses_other_devices():
    with pytest.raises(SimulationError):
        blocks.mim_size("XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.5")
    with pytest.raises(SimulationError):
        blocks.mim_size("XC1 top bot sky130_fd_pr__cap_mim_m3_1 MF=1")


def string_of(count, taps):
    """A resistor string VREF to VSS of count resistors, with named taps after the given resistors."""
    nodes = ["VREF"] + [taps.get(index, f"n{index}") for index in range(1, count)] + ["VSS"]
    return [f"XR{index} {nodes[index]} {nodes[index + 1]} VSUB sky130_fd_pr__res_high_po_0p35 L=10"
            for index in range(count)]


@pytest.mark.parametrize("high, low", [(16, 23), (10, 30)])
def test_chain_ratio_counts_resistors_between_taps(high, low):
    lines = string_of(40, {high: "HI", low: "LO"})
    assert blocks.chain_ratio(lines, "VREF", "HI", "LO", "VSS") == pytest.approx((low - high) / 40)


def test_chain_ratio_without_a_path_fails():
    lines = string_of(40, {16: "HI"})
    with pytest.raises(SimulationError):
        blocks.chain_ratio(lines, "VREF", "HI", "LO", "VSS")


# -----------------------------------------------------------------------------
# Figures and noise
# -----------------------------------------------------------------------------
def test_figures_are_read_and_checked():
    text = "slope_up_running = 1.4935e-07\nslope_down_running = -1.4938e-07\n"
    found = blocks.figures(text, ["slope_up_running", "slope_down_running"])
    assert found["slope_up_running"] == pytest.approx(1.4935e-07)
    assert found["slope_down_running"] == pytest.approx(-1.4938e-07)
    with pytest.raises(SimulationError):
        blocks.figures("slope_up_running = 1.4935e-07 from= 7e-05 to= 8e-05\n", ["slope_up_running"])
    with pytest.raises(SimulationError):
        blocks.figures("slope_up_running = nan\n", ["slope_up_running"])


def test_flicker_and_white_of_a_known_spectrum():
    frequency = np.logspace(0, 7, 141)
    flicker, white = 1e-20, 1e-26
    density = flicker / frequency + white
    got_white, got_flicker = blocks.split_flicker(frequency, density, 1e6)
    assert got_white == pytest.approx(white + flicker / 1e6, rel=1e-6)
    # the floor at 10 MHz holds 1e-27 of flicker, which the split takes away
    assert got_flicker == pytest.approx(flicker + blocks.FLICKER_HZ * (white - (white + flicker / 1e7)), rel=1e-4)
    assert math.isclose(got_flicker, flicker, rel_tol=1e-3)


def test_flicker_split_refuses_an_empty_or_negative_spectrum():
    frequency = np.logspace(0, 7, 141)
    with pytest.raises(measure.MeasureError):
        blocks.split_flicker(frequency, np.zeros_like(frequency), 1e6)
    with pytest.raises(measure.MeasureError):
        blocks.split_flicker(frequency, -1e-20 / frequency, 1e6)


# -----------------------------------------------------------------------------
# Reference loop noise
# -----------------------------------------------------------------------------
LOOP_LINES = [
    "XM4 D1 NR SA VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=16",
    "XM1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2",
    "XM8 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2",
    "XM6 L1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=4",
    "XM7 L2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=4",
    "XMT1A SA Q T1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5",
    "XMT1B SB QB T1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5",
    "XMT2A SB Q T2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5",
    "XMT2B SA QB T2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5",
    "XMU1 U1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3.2",
]


def loop_file(path, with_sc=True, columns=None):
    """A device summary of known shares: thermal with a 1 kHz pole, flicker as k / f."""
    frequency = np.logspace(0, 7, 71)
    pole = 1 / np.sqrt(1 + (frequency / 1e3) ** 2)
    shares = {
        "onoise.m.xxm4.msky130_fd_pr__nfet_01v8_lvt.id": 2e-9 * pole,
        "onoise.m.xxm4.msky130_fd_pr__nfet_01v8_lvt.1overf": np.sqrt(4e-17 / frequency),    # kept
        "onoise.m.xxm1.msky130_fd_pr__nfet_01v8.id": 1e-9 * pole,
        "onoise.m.xxm1.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(1e-12 / frequency),        # chopped
        "onoise.m.xxm6.msky130_fd_pr__pfet_01v8_lvt.1overf": np.sqrt(1e-12 / frequency),    # chopped
        "onoise.m.xxmt1a.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(1e-12 / frequency),      # chopped
        "onoise.m.xxmu1.msky130_fd_pr__pfet_01v8_lvt.id": 5e-8 * pole,                        # own source
        "onoise_r.xxrn.rbody": 5e-8 * pole,                                                    # own source
        "onoise_rnoise": 5e-8 * pole,                                                          # dummy input
    }
    for number in range(8):
        shares[f"onoise.m.xxmr{number}.msky130_fd_pr__pfet_01v8_lvt.rd"] = 0 * pole
    if with_sc:
        shares["onoise_rsc"] = 2e-9 * pole
        shares["onoise_rsc_thermal"] = 2e-9 * pole
    names = ["frequency", "frequency", "inoise_spectrum", *shares]
    data = np.column_stack([frequency, frequency, frequency * 0, *shares.values()])
    if columns:
        data = data[:, :columns]
    np.savetxt(path, data, header=" ".join(names), comments="")
    return path


def test_loop_noise_keeps_the_unchopped_shares(tmp_path):
    plateau, bandwidth, flicker, pulse = blocks.loop_noise(loop_file(tmp_path / "loop.txt"), LOOP_LINES, 0.5, 8e5)
    # thermal at 10 Hz: (4 + 1 + 4) e-18 V^2/Hz through gm^2 = 0.25
    assert plateau == pytest.approx(0.25 * 9e-18, rel=1e-3)
    assert 0.9e3 <= bandwidth <= 1.3e3
    # only the unchopped input device's flicker, 4e-17 V^2 through gm^2
    assert flicker == pytest.approx(0.25 * 4e-17, rel=1e-3)
    assert pulse < plateau / 100


def test_loop_noise_wants_the_sc_resistor_and_whole_columns(tmp_path):
    with pytest.raises(SimulationError, match="rsc"):
        blocks.loop_noise(loop_file(tmp_path / "none.txt", with_sc=False), LOOP_LINES, 0.5, 8e5)
    with pytest.raises(SimulationError):
        blocks.loop_noise(loop_file(tmp_path / "short.txt", columns=10), LOOP_LINES, 0.5, 8e5)
    with pytest.raises(SimulationError, match="chopped"):
        blocks.loop_noise(loop_file(tmp_path / "loop.txt"), LOOP_LINES[:1] + LOOP_LINES[5:], 0.5, 8e5)
