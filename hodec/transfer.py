# =============================================================================
# transfer.py          HODEC nominal transfer constants
# =============================================================================
"""Nominal values of the transfer x = 2 dC Cs N / (Cg Cr), in SI units."""

VREF          = 0.9        # V, excitation step and reference
CLOCK_HZ      = 1.6e6
CLOCK_PERIOD  = 1 / CLOCK_HZ
HALF_PERIOD   = 8          # clocks per sample
CHOP_PERIOD   = 16         # clocks per chop period
DECISIONS     = 6          # comparator decisions per sample
SETTLE_CHOPS  = 8          # chop periods in reset after rst_n

CS            = 1.0e-12    # demodulator flying capacitor
CG_MID        = 2.0e-12    # gain capacitor of the ideal transfer
CG_FIXED      = 1.552e-12  # gain array, 97 units always on
CG_UNIT       = 16e-15     # gain array, one code step
CR            = 1.04e-12   # reference capacitor
MIRROR        = 10         # Iref / Is
CINT          = 1.5e-12

SPAN          = 1.0e-12    # differential span of dC

# x per farad of dC, so 9.6 per pF
GAIN = 2 * CS * MIRROR / (CG_MID * CR)

# integrator step per chop period over the span, in DAC steps (19.2)
SPAN_STEPS = 2 * GAIN * SPAN


def ideal_count(dc, chop_periods):
    """Ideal count of a conversion of chop_periods at a bridge imbalance dc (F)."""
    return 2 * chop_periods * GAIN * dc


def window_sum(conv_len):
    """Sum of the triangular weights min(n, D - n) over the D = 12 conv_len decisions."""
    decisions = 2 * DECISIONS * conv_len
    return decisions * decisions // 4


def ideal_data(dc, conv_len):
    """Ideal data word at a bridge imbalance dc (F), 6 conv_len^2 x."""
    return GAIN * dc / DECISIONS * window_sum(conv_len)
