"""Preset DAC tap positions, as fractions of vdd."""

# Equal frequency ratios from 0.25 to 0.75 vdd for a ring whose frequency is
# linear in vc over that range, with a 2.75:1 span.
SPAN = 2.75
LOW, HIGH = 0.25, 0.75


def fractions(span=SPAN, low=LOW, high=HIGH):
    ratio = span ** (1 / 7)
    return [low + (high - low) * (ratio ** code - 1) / (span - 1) for code in range(8)]


TAP_FRACTIONS = fractions()
