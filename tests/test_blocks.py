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
