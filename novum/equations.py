"""Sizing equations of the controller's blocks.

Each function is one relation, in SI units unless its name says otherwise.
Each block's sizing step in novum.cells chains them over the corner tables.
"""

from __future__ import annotations

import math
from collections.abc import Callable
from typing import NamedTuple

BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(temp: float) -> float:
    """kT/q in V at temp in C."""
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def input_slope(low: float, high: float, frequency: float) -> float:
    """Largest slope of a sine between low and high, in V/s."""
    if not high > low or not frequency > 0:
        raise ValueError(f"sine from {low} to {high} V at {frequency} Hz")
    return math.pi * frequency * (high - low)


def lag_time(lag: float, slope: float) -> float:
    """Time constant that lags a ramp of the given slope by lag volts."""
    if not lag > 0 or not slope > 0:
        raise ValueError(f"lag {lag} V at slope {slope} V/s")
    return lag / slope


def tracking_gm(miller: float, loop_time: float) -> float:
    """Input-pair gm that gives a unity-feedback Miller OTA the loop time constant Cc/gm."""
    if not miller > 0 or not loop_time > 0:
        raise ValueError(f"Cc {miller} F, time constant {loop_time} s")
    return miller / loop_time


def hold_capacitor(injection: float, kick: float, leakage: float, hold_time: float,
                   injection_allocation: float, kick_allocation: float,
                   droop_allocation: float) -> tuple[float, str]:
    """Smallest hold capacitance that meets all three allocations, and the one that sets it."""
    if min(injection_allocation, kick_allocation, droop_allocation, hold_time) <= 0:
        raise ValueError("allocations and hold time must be positive")
    if min(injection, kick, leakage) < 0:
        raise ValueError("charges and leakage are magnitudes")
    needs = {
        "injection": injection / injection_allocation,
        "kick": kick / kick_allocation,
        "droop": leakage * hold_time / droop_allocation,
    }
    limiting = max(needs, key=needs.get)
    return needs[limiting], limiting


def switch_charge(channel: float, overlap: float, swing: float) -> float:
    """Charge that one switch device leaves on the hold node when it opens.

    Half the channel charge goes to each side, and the overlap capacitance
    carries the whole gate swing.
    """
    return 0.5 * channel + overlap * swing


def on_width(resistance: float, conductance_per_width: float) -> float:
    """Width in um of a switch whose on-conductance per um is given."""
    if not resistance > 0 or not conductance_per_width > 0:
        raise ValueError(f"resistance {resistance}, conductance per um {conductance_per_width}")
    return 1.0 / (resistance * conductance_per_width)


def droop(leakage: float, hold_time: float, capacitance: float) -> float:
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance}")
    return leakage * hold_time / capacitance


def second_stage_width(mirror_width: float, mirror_current_density: float,
                       second_current: float) -> float:
    """Width of the second-stage PMOS that runs second_current at the mirror's VSG.

    mirror_current_density is the ID/W (A/um) of that PMOS, at its own length
    and drain voltage, at the mirror's VSG. With the mirror drains at the same
    voltage the buffer has no systematic offset.
    """
    if min(mirror_width, mirror_current_density, second_current) <= 0:
        raise ValueError("widths and currents must be positive")
    return second_current / mirror_current_density


def phase_margin_gm(pair_gm: float, load: float, miller: float, ratio: float = 2.2) -> float:
    """Second-stage gm that puts its pole ratio times above the unity-gain frequency."""
    if min(pair_gm, load, miller, ratio) <= 0:
        raise ValueError("gm, capacitances and ratio must be positive")
    return ratio * pair_gm * load / miller


# offset of a pair with a current-mirror load

class Matched(NamedTuple):
    """Mismatch of a matched pair of devices and their gm/ID at the bias point.

    avt (V um) and abeta (um) are Pelgrom's coefficients of the difference
    between the two devices, sigma(dVT) = avt / sqrt(W L) and
    sigma(dbeta / beta) = abeta / sqrt(W L), and rho is the correlation of
    dVT and dbeta.
    """

    avt: float
    abeta: float
    gm_id: float
    rho: float = 0.0


def offset_weight(device: Matched, pair_gm_id: float) -> float:
    """Input-referred offset variance of one matched pair times its gate area, in V2 um2.

    The pair balances at dVT - dbeta / (gm/ID), and the input sees that
    scaled by the device's gm over the input pair's, so with g = gm/ID and
    g1 the pair's

        (g / g1)^2 (avt^2 + (abeta / g)^2 - 2 rho avt abeta / g)
    """
    if min(device.avt, device.abeta) < 0 or min(device.gm_id, pair_gm_id) <= 0 or abs(device.rho) > 1:
        raise ValueError(f"coefficients {device}, pair gm/ID {pair_gm_id}")
    share = device.abeta / device.gm_id
    own = device.avt ** 2 + share ** 2 - 2 * device.rho * device.avt * share
    return (device.gm_id / pair_gm_id) ** 2 * own


def pair_offset(pair: Matched, pair_area: float, mirror: Matched, mirror_area: float) -> float:
    """Input-referred offset sigma in V of a differential pair with a current-mirror load.

    Both sides carry the same ID, so gm3/gm1 is the ratio of their gm/ID, and
    with the areas W L in um2 and no correlation

        sigma^2 = avt1^2 / A1 + (gm3 / gm1)^2 avt3^2 / A3
                  + (ID / gm1)^2 (abeta1^2 / A1 + abeta3^2 / A3)
    """
    if min(pair_area, mirror_area) <= 0:
        raise ValueError(f"areas {pair_area} and {mirror_area} um2")
    return math.sqrt(offset_weight(pair, pair.gm_id) / pair_area
                     + offset_weight(mirror, pair.gm_id) / mirror_area)


def offset_areas(sigma: float, pair: Matched, mirror: Matched,
                 mirror_floor: float = 0.0) -> tuple[float, float]:
    """Pair and mirror areas in um2 of least total area whose offset is sigma.

    With weights w1 and w3 from offset_weight, the least a1 + a3 under
    w1/a1 + w3/a3 = sigma^2 is at ai = sqrt(wi) (sqrt(w1) + sqrt(w3)) / sigma^2,
    so each pair takes a share sqrt(wi) / (sqrt(w1) + sqrt(w3)) of the
    variance and the mirror's share grows with its gm/ID over the pair's.
    When another constraint holds the mirror at mirror_floor or more, the pair
    takes what is left of the variance.
    """
    if not sigma > 0 or mirror_floor < 0:
        raise ValueError(f"sigma {sigma} V, mirror floor {mirror_floor} um2")
    pair_weight = offset_weight(pair, pair.gm_id)
    mirror_weight = offset_weight(mirror, pair.gm_id)
    total = math.sqrt(pair_weight) + math.sqrt(mirror_weight)
    pair_area = math.sqrt(pair_weight) * total / sigma ** 2
    mirror_area = math.sqrt(mirror_weight) * total / sigma ** 2
    if mirror_area < mirror_floor:
        mirror_area = mirror_floor
        pair_area = pair_weight / (sigma ** 2 - mirror_weight / mirror_area)
    return pair_area, mirror_area


def sample_statistics(values: list[float]) -> tuple[float, float, float]:
    """Mean, sample sigma (n - 1) and |mean| + 3 sigma of a set of offsets."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"offsets {values}: at least two finite values are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def comparator_sigma(limit: float, systematic: float, aim: float, allocation: float) -> float:
    """Random offset sigma that the comparator is sized for.

    The row takes |mean| + 3 sigma of a 40-sample estimate against limit, so the
    design aims lower and sigma is the lesser of its allocation and
    (aim - systematic) / 3.
    """
    if not 0 <= systematic < aim <= limit or not allocation > 0:
        raise ValueError(f"limit {limit}, systematic {systematic}, aim {aim}, allocation {allocation}")
    return min(allocation, (aim - systematic) / 3)


def comparator_areas(pair: Matched, mirror: Matched, limit: float, systematic: float, aim: float,
                     allocation: float) -> tuple[float, float]:
    """Pair and mirror areas in um2 of the comparator's input stage for its offset budget."""
    return offset_areas(comparator_sigma(limit, systematic, aim, allocation), pair, mirror)


# output switch

def charge_width(capacitance: float, end: float, time: float, on_fraction: float,
                 density: Callable[[float], float], steps: int = 200) -> float:
    """Width in um of a switch that charges a capacitor from 0 V to end within time.

    The switch conducts for on_fraction of every clock period and density(v)
    is its current per um with the capacitor at v, so the charge takes
    t = C / (f W) times the integral of dv / density(v) from 0 to end, taken
    here by the midpoint rule.
    """
    if min(capacitance, end, time, on_fraction) <= 0 or on_fraction > 1 or steps < 1:
        raise ValueError(f"C {capacitance} F to {end} V in {time} s at on-fraction {on_fraction}")
    step = end / steps
    total = 0.0
    for index in range(steps):
        current = density((index + 0.5) * step)
        if not current > 0:
            raise ValueError(f"no charging current at {(index + 0.5) * step:.4g} V")
        total += step / current
    return capacitance * total / (on_fraction * time)


# bias resistor over temperature

def temperature_factor(tc1: float, tc2: float, temp: float, tnom: float) -> float:
    """R(temp) / R(tnom) of a resistor with first- and second-order coefficients."""
    delta = temp - tnom
    factor = 1 + tc1 * delta + tc2 * delta ** 2
    if not factor > 0:
        raise ValueError(f"tc1 {tc1}, tc2 {tc2} give no resistance at {temp} C")
    return factor


def resistance_at(parts: list[tuple[float, float, float, float]], temp: float) -> float:
    """Resistance of series parts (r, tc1, tc2, tnom) at temp in C."""
    if not parts:
        raise ValueError("no resistor parts")
    return sum(r * temperature_factor(tc1, tc2, temp, tnom) for r, tc1, tc2, tnom in parts)


def bias_resistance(supply: float, diode_vgs: float, current: float, factor: float = 1.0) -> float:
    """Resistor from the supply to the diode-connected NMOS for the given current.

    factor is the resistor's value at the corner over its nominal one
    (temperature_factor, and the corner's sheet resistance), and the result is
    the nominal value, the one that is drawn.
    """
    if not supply > diode_vgs or not current > 0 or not factor > 0:
        raise ValueError(f"supply {supply} V, diode {diode_vgs} V, current {current} A, factor {factor}")
    return (supply - diode_vgs) / (current * factor)


def mim_side(capacitance: float, density: float, width_term: float) -> float:
    """Side in um of a square MIM capacitor of the given capacitance.

    The kit's model takes C = density * (w + dw) * (l + dw).
    """
    if not capacitance > 0 or not density > 0:
        raise ValueError(f"capacitance {capacitance}, density {density}")
    return math.sqrt(capacitance / density) - width_term
