"""Pulse width estimate from the RC delay"""

import math
from dataclasses import dataclass

# Set the kit's passive figures by corner
# rppd sheet resistance in ohm per square, and cap_cmim area capacitance in F/m2 (1.5 fF/um2 typical).
SHEET_RESISTANCE = {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}
AREA_CAPACITANCE = {"bcs": 0.9 * 1.5e-3, "typ": 1.5e-3, "wcs": 1.1 * 1.5e-3}
RESISTOR_TC1 = 170e-6
NOMINAL_TEMP = 27.0

# Size the pulse branch as drawn: Rd 0.5 um by 52 um, Cd 10 um by 10 um
RESISTOR_WIDTH, RESISTOR_LENGTH = 0.5e-6, 52e-6
CAPACITOR_WIDTH, CAPACITOR_LENGTH = 10e-6, 10e-6

# Estimate the gate delays
# The sense inverter's output crosses half the supply once its input has passed the threshold
# by VDD / (2 gain); a gain of 10 suits these short devices. The falling path through the
# NAND3 and the driver is about one stage slower than the rising one.
INVERTER_GAIN = 10.0
PATH_DIFFERENCE = 0.15e-9


@dataclass
class Estimate:
    """The parts of the pulse width, in seconds and ohms and farads."""
    resistance: float
    capacitance: float
    rc_delay: float
    slow_input: float
    path_difference: float

    @property
    def width(self):
        return self.rc_delay + self.slow_input + self.path_difference


def pulse_width(threshold, vdd=1.2, temp=NOMINAL_TEMP, res="typ", cap="typ"):
    """The pulse width from the sheet resistance, the cap area and the sense inverter's threshold."""
    if res not in SHEET_RESISTANCE or cap not in AREA_CAPACITANCE:
        raise ValueError(f"res {res!r} and cap {cap!r} must each be one of {', '.join(SHEET_RESISTANCE)}")
    if not 0 < threshold < vdd:
        raise ValueError(f"threshold {threshold} V lies outside 0 to {vdd} V")
    squares = RESISTOR_LENGTH / RESISTOR_WIDTH
    resistance = SHEET_RESISTANCE[res] * squares * (1 + RESISTOR_TC1 * (temp - NOMINAL_TEMP))
    capacitance = AREA_CAPACITANCE[cap] * CAPACITOR_WIDTH * CAPACITOR_LENGTH
    tau = resistance * capacitance
    rc_delay = tau * math.log(vdd / (vdd - threshold))
    slope = (vdd - threshold) / tau
    slow_input = vdd / (2 * INVERTER_GAIN) / slope
    return Estimate(resistance, capacitance, rc_delay, slow_input, PATH_DIFFERENCE)


def agrees(simulated, estimated, factor=1.4):
    """Whether a simulated width lies within factor of the estimate, either way."""
    if not (simulated > 0 and estimated > 0 and factor > 1):
        raise ValueError(f"widths {simulated} and {estimated} must be positive and factor {factor} above 1")
    return estimated / factor <= simulated <= estimated * factor
