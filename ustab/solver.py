"""Structure 3 mixed-feedback band-pass: coefficients, capacitor ratios and cap_cmim sizes.

The design equations are those of "High-Q and/or high-fs switched-capacitor band-pass filter with
mixed feedback" (sections 3 and 4). The biquad is

    H(z) = (a4 - a3 a6) z^-1 (1 - z^-1) / [(1 + a2) - (2 + a2 + a5 - a1 a3) z^-1 + (1 + a5) z^-2]

with every ratio taken to the integrating capacitor of its own OTA (C_A for a1 and a6, C_B for the
rest). The Fleischer-Laker biquad is the same expression with a5 = a6 = 0.

    python3 -m ustab.solver [--q 50] [--ratio 20] [--gain-db 0] [--unit-ff 33] [--ks-db 10]
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

FS_HZ = 200e3
UNIT_FF = 33.0

# the design point of the drawn array (make array), which its wiring table belongs to
DESIGN_Q = 50.0
DESIGN_RATIO = 20.0
DESIGN_GAIN_DB = 0.0

# cap_cmim in the PDK (cmim_core model, PCell limits)
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04
MIN_SIDE_UM = 1.14
GRID_UM = 0.005

# structure 3 choices
SENSITIVITY_TARGET = 16.57
SMALLEST_UNITS = {"ota1": 4, "ota2": 2}

PAPER_PLACES = 6
ALPHA_NAMES = ("alpha1", "alpha2", "alpha3", "alpha4", "alpha5", "alpha6")
# Wiring capacitance from the driven plate of alpha23, alpha4 and alpha5 to sum2, over C_B. It moves
# no charge by the end of ph1, but in ph2 each driven plate swings to its next input while sum2 holds
# its charge, so out in ph2, which alpha1 and alpha5 sample, is off its ph1 value by
# (c23 (out - v1) - c4 vin - c5 out) / (1 + c5). alpha23's plate carries v1 there, which feeds v1 back
# on itself through alpha1 and takes damping away: 1.03 fF (c23 = 0.0016) raises Q from 48.7 to 66.
DRIVEN_NAMES = ("alpha23_l_sum2", "alpha4_l_sum2", "alpha5_l_sum2")
# OTA1 follows vin through the unswitched alpha6, so while vin moves, sum1 sits off vcm by the error
# e = -(dv1/dt) / wu that a gain A(s) = wu/s needs, with dv1/dt = -a6 dvin/dt. alpha1's right plate
# leaves sum1 at the end of ph2 holding a1 (e - out) instead of -a1 out, so each cycle OTA1's charge
# gains a1 a6 (dvin/dt) / wu. Summed over the cycles that is a1 a6 vin / (wu T): alpha6 acts smaller by
# a1 / (wu T), about 0.8%, and the gain coefficient alpha4 - alpha3 alpha6, a twentieth of alpha4, rises
# by an eighth. A kick whose edges sit inside ph1 has no slope at the end of ph2 and does not see it.
# OTA1_LAG is 1 / (wu T), in clock periods. OTA1's gain-bandwidth in its place in the core (gbw_ota1_hz
# of ota_loop, schematic OTA1 with its 0.25 pF Miller capacitor) spans 5.20 MHz (ff, 1.32 V, 125 C, wcs)
# to 8.90 MHz (ss, 1.08 V, -40 C, bcs) over the corners and crossings, with 6.92 MHz at tt. OTA1_LAG is
# the middle of the lag over that range, which the circuit's own network carries.
LAG_NAME = "ota1_lag"
OTA1_GBW_RANGE_HZ = (5.20e6, 8.90e6)
OTA1_LAG = sum(FS_HZ / (2 * math.pi * gbw) for gbw in OTA1_GBW_RANGE_HZ) / 2
# alpha4 is set against half of that lag. ustab4's second section reads mid held through ph2 and sees
# no lag, so ustab's peak gain and that section's sit about equally above and below 0 dB.
ALPHA4_LAG = OTA1_LAG / 2
OTA1_GBW_HZ = FS_HZ / (2 * math.pi * OTA1_LAG)


@dataclass(frozen=True)
class Response:
    f0_hz: float
    q: float
    peak_gain_db: float
    peak_hz: float
    r: float
    theta: float


@dataclass(frozen=True)
class Capacitor:
    """One capacitor of the network, drawn as whole units plus at most one trim capacitor.

    The PLUS (top) plate is always on the summing-node side. trim_w_um and trim_l_um are None when
    there is no trim. ratio is the realised value over the integrating capacitor of its own OTA.
    """

    name: str
    role: str
    group: str
    plus_node_side: str
    minus_node_side: str
    units: int
    unit_w_um: float
    unit_l_um: float
    trim_w_um: float | None
    trim_l_um: float | None
    target_ff: float
    value_ff: float
    ratio: float


def _check_design_arguments(q, ratio, gain_db):
    if not (isinstance(q, (int, float)) and math.isfinite(q) and q > 0.5):
        raise ValueError(f"Q must be a finite number above 0.5, got {q}")
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 2):
        raise ValueError(f"fs/f0 must be a finite number above 2, got {ratio}")
    if not (isinstance(gain_db, (int, float)) and math.isfinite(gain_db)):
        raise ValueError(f"peak gain must be a finite number of dB, got {gain_db}")


def _frequency_response(numerator, d0, d1, d2, omega):
    z = np.exp(-1j * np.asarray(omega, dtype=float))
    return numerator * z * (1 - z) / (d0 + d1 * z + d2 * z * z)


def _peak(numerator, d0, d1, d2, centre=None, width=None):
    # a coarse sweep can step over a peak of very high Q, so the pole angle is searched as well
    grids = [np.linspace(1e-6, math.pi - 1e-6, 8193)]
    if centre is not None:
        grids.append(np.clip(np.linspace(centre - 40 * width, centre + 40 * width, 4001), 1e-9, math.pi - 1e-9))
    omega = np.concatenate(grids)
    magnitude = np.abs(_frequency_response(numerator, d0, d1, d2, omega))
    best = omega[int(np.argmax(magnitude))]
    step = max(float(np.max(np.diff(np.sort(omega)))), 1e-12)
    for _ in range(12):
        omega = np.clip(np.linspace(best - 2 * step, best + 2 * step, 41), 1e-12, math.pi - 1e-12)
        magnitude = np.abs(_frequency_response(numerator, d0, d1, d2, omega))
        best = omega[int(np.argmax(magnitude))]
        step = 4 * step / 40
    return float(np.max(magnitude)), float(best)


def pole_placement(q=50.0, ratio=20.0, gain_db=0.0, places=None):
    """Z-plane characteristic coefficients of H(z) = Kz z^-1 (1 - z^-1) / (1 - alpha z^-1 + beta z^-2).

    The poles are placed at exp(sT) of the analog band-pass poles, and Kz gives the peak gain. With
    places=6 the arithmetic is done to six decimals the way the paper's section 5 example was: r and
    cos(theta) are rounded before their product, and Kz at 0 dB is rounded before it is scaled to
    gain_db. That reproduces its equation (16) and Table 1 to the printed digit.
    """
    _check_design_arguments(q, ratio, gain_db)
    omega_t = 2 * math.pi / ratio
    r = math.exp(-omega_t / (2 * q))
    theta = omega_t * math.sqrt(1 - 1 / (4 * q * q))
    cosine = math.cos(theta)

    if places is None:
        alpha = 2 * r * cosine
        beta = r * r
    else:
        r = round(r, places)
        cosine = round(cosine, places)
        alpha = round(2 * r * cosine, places)
        beta = round(r * r, places)

    if not (0 < 1 - beta and 0 < 1 + beta - alpha):
        digits = "exact" if places is None else f"{places}-place"
        raise ValueError(f"Q {q:g} at fs/f0 {ratio:g} leaves 1 - beta or 1 + beta - alpha at zero in {digits} arithmetic")
    peak, _ = _peak(1.0, 1.0, -alpha, beta, theta, 1 - r)
    kz = 1 / peak
    if places is not None:
        kz = round(kz, places)
    kz *= 10 ** (gain_db / 20)

    return {"kz": kz, "alpha": alpha, "beta": beta, "epsilon": 1 - beta, "sigma": 1 + beta - alpha,
            "r": r, "theta": theta}


def _alphas(values):
    missing = [name for name in ALPHA_NAMES if name not in values]
    if missing:
        raise ValueError(f"missing ratios: {', '.join(missing)}")
    result = [float(values[name]) for name in ALPHA_NAMES]
    if not all(math.isfinite(value) for value in result):
        raise ValueError("ratios must be finite")
    return result


def _driven(alphas):
    values = [float(alphas.get(name, 0.0)) for name in DRIVEN_NAMES]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("driven-plate couplings must be finite")
    return values


def _lag(alphas):
    lag = float(alphas.get(LAG_NAME, 0.0))
    if not math.isfinite(lag) or lag < 0:
        raise ValueError(f"OTA1's lag must be a finite number of periods, at least 0, got {lag}")
    return lag


def cycle(alphas, charge, out, vin, slope=0.0):
    """One clock cycle of the charge equations: the ph2 before a sampling instant, then its ph1.

    charge is OTA1's state (v1 = charge - alpha6 vin), out is out at the end of the last ph1 and vin
    the sample at the instant; slope is dvin/dt there times the clock period (V a period), which only
    OTA1's lag (LAG_NAME) reads. Returns (charge, v1, out) after the cycle, out at the end of the ph1.
    With no driven-plate coupling and no lag this is the structure 3 recursion of H(z).
    """
    a1, a2, a3, a4, a5, a6 = _alphas(alphas)
    c23, c4, c5 = _driven(alphas)
    # sum1 off vcm at the instant, by OTA1's tracking error (see OTA1_LAG)
    error = a6 * _lag(alphas) * slope
    # ph2: v1 + a1 out_ph2 = charge - a6 vin + (1 + a1 + a6) error, the last term from sum1's
    # charge on C_A, alpha6 and alpha1 (sum1's own wiring left out), and sum2's held charge gives
    # c23 v1 + (1 + c5) out_ph2 = (1 + c23) out - c4 vin
    determinant = (1 + c5) - a1 * c23
    rhs1, rhs2 = charge - a6 * vin + (1 + a1 + a6) * error, (1 + c23) * out - c4 * vin
    v1 = (rhs1 * (1 + c5) - a1 * rhs2) / determinant
    out_ph2 = (rhs2 - c23 * v1) / (1 + c5)
    # alpha1's right plate leaves sum1 holding a1 (error - out_ph2)
    charge = charge - a1 * (out_ph2 - error)
    # ph1: the right plates join sum2 with the charge they took at the end of ph2
    out = ((1 + c5 + a5) * out_ph2 + (c23 + a3) * v1 + (c4 + a4) * vin) / (1 + c23 + a2)
    return charge, v1, out


def state_space(alphas):
    """x' = A x + B vin + S slope and out = C x + D vin + E slope, with x = (charge, out) before a cycle."""
    columns = [cycle(alphas, 1.0, 0.0, 0.0), cycle(alphas, 0.0, 1.0, 0.0)]
    a = np.array([[columns[0][0], columns[1][0]], [columns[0][2], columns[1][2]]])
    driven = cycle(alphas, 0.0, 0.0, 1.0)
    sloped = cycle(alphas, 0.0, 0.0, 0.0, slope=1.0)
    b = np.array([driven[0], driven[2]])
    s = np.array([sloped[0], sloped[2]])
    return a, b, a[1], b[1], s, s[1]


def _transfer(space, omega):
    a, b, c, d, s_in, e = space
    z = np.exp(1j * omega)
    # H(z) = C (zI - A)^-1 B' + D', with the 2x2 inverse written out; a tone's slope at the sampling
    # instant is j omega vin a period, so B' = B + j omega S and D' = D + j omega E
    b0, b1, d = b[0] + 1j * omega * s_in[0], b[1] + 1j * omega * s_in[1], d + 1j * omega * e
    det = (z - a[0, 0]) * (z - a[1, 1]) - a[0, 1] * a[1, 0]
    x0 = ((z - a[1, 1]) * b0 + a[0, 1] * b1) / det
    x1 = (a[1, 0] * b0 + (z - a[0, 0]) * b1) / det
    return c[0] * x0 + c[1] * x1 + d


def frequency_response(alphas, frequency_hz, fs_hz=FS_HZ):
    """out over vin of a tone at each frequency, from the cycle's charge equations (state_space).

    out is taken at the end of the ph1 after each sampling instant and vin at the instant, and OTA1's
    lag (LAG_NAME) reads the tone's slope there. Without driven-plate couplings or lag the magnitude is
    that of the structure 3 H(z) (magnitude_db).
    """
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float) / fs_hz
    return _transfer(state_space(alphas), omega)


def _coupled_response(alphas, fs_hz):
    space = state_space(alphas)
    poles = np.linalg.eigvals(space[0])
    pole = poles[int(np.argmax(poles.imag))]
    if pole.imag <= 0:
        raise ValueError("the poles are real (Q below 0.5)")
    s = complex(np.log(pole)) * fs_hz
    q = abs(s) / (2 * -s.real) if s.real != 0 else math.inf
    r, theta = float(abs(pole)), float(np.angle(pole))
    width = max(abs(1 - r), 1e-9)
    omega = np.concatenate([np.linspace(1e-6, math.pi - 1e-6, 8193),
                            np.clip(np.linspace(theta - 40 * width, theta + 40 * width, 40001), 1e-9, math.pi - 1e-9)])
    magnitude = np.abs(_transfer(space, omega))
    index = int(np.argmax(magnitude))
    peak = float(magnitude[index])
    gain_db = 20 * math.log10(peak) if peak > 0 else -math.inf
    return Response(f0_hz=abs(s) / (2 * math.pi), q=q, peak_gain_db=gain_db,
                    peak_hz=float(omega[index]) * fs_hz / (2 * math.pi), r=r, theta=theta)


def response(alphas, fs_hz=FS_HZ):
    """f0, Q and peak gain of the structure 3 H(z) for any set of ratios alpha1 to alpha6.

    f0 is the pole frequency |s|/2pi and Q = |s| / (2 (-Re s)), with s = ln(p)/T of the upper pole p,
    so a growing response has a negative Q. Real poles raise ValueError. Ratios that carry
    driven-plate couplings (DRIVEN_NAMES) or OTA1's lag (LAG_NAME) are solved from the cycle's
    charge equations instead.
    """
    if any(_driven(alphas)) or _lag(alphas):
        return _coupled_response(alphas, fs_hz)
    a1, a2, a3, a4, a5, a6 = _alphas(alphas)
    d0, d1, d2 = 1 + a2, -(2 + a2 + a5 - a1 * a3), 1 + a5
    numerator = a4 - a3 * a6

    roots = np.roots([d0, d1, d2])
    pole = roots[int(np.argmax(roots.imag))]
    if pole.imag <= 0:
        raise ValueError("the poles are real (Q below 0.5)")
    s = complex(np.log(pole)) * fs_hz
    q = abs(s) / (2 * -s.real) if s.real != 0 else math.inf

    r, theta = float(abs(pole)), float(np.angle(pole))
    peak, omega = _peak(numerator, d0, d1, d2, theta, max(abs(1 - r), 1e-9))
    gain_db = 20 * math.log10(peak) if peak > 0 else -math.inf
    return Response(f0_hz=abs(s) / (2 * math.pi), q=q, peak_gain_db=gain_db,
                    peak_hz=omega * fs_hz / (2 * math.pi), r=r, theta=theta)


def magnitude_db(alphas, frequency_hz, fs_hz=FS_HZ):
    a1, a2, a3, a4, a5, a6 = _alphas(alphas)
    value = _frequency_response(a4 - a3 * a6, 1 + a2, -(2 + a2 + a5 - a1 * a3), 1 + a5,
                                2 * math.pi * np.asarray(frequency_hz, dtype=float) / fs_hz)
    return 20 * np.log10(np.abs(value))


def q_sensitivities(alphas):
    """S^Q of every ratio that sets the poles, by central difference on the exact pole mapping.

    alpha2 and alpha3 are taken apart, as in the paper's Table 2, although structure 3 draws them as
    one capacitor. alpha4 and alpha6 only move the zero and have none.
    """
    base = dict(zip(ALPHA_NAMES, _alphas(alphas)))
    q0 = response(base).q
    result = {}
    for name in ("alpha1", "alpha2", "alpha3", "alpha5"):
        if base[name] == 0:
            result[name] = 0.0
            continue
        step = 1e-6
        up = dict(base, **{name: base[name] * (1 + step)})
        down = dict(base, **{name: base[name] * (1 - step)})
        result[name] = (response(up).q - response(down).q) / (2 * step * q0)
    return result


def table2_max_sq(alphas):
    """Largest |S^Q| in the form of the paper's Table 2 (with alpha7 = 0), from its equation (14)."""
    a1, a2, a3, a4, a5, a6 = _alphas(alphas)
    difference = a2 - a5
    return max(0.5, abs(0.5 * a2 / (1 + a2) + a2 / difference), abs(a5 / difference))


def total_capacitance(groups):
    # the paper's equation (4): each OTA's group over its own smallest capacitor
    return sum(sum(group) / min(group) for group in groups)


def spread(groups):
    return max(max(group) / min(group) for group in groups)


def fleischer_laker(coefficients):
    """Fleischer-Laker ratios with alpha3 = alpha2, as for the paper's Table 1 (equation 8)."""
    epsilon, sigma, kz = coefficients["epsilon"], coefficients["sigma"], coefficients["kz"]
    a2 = epsilon / (1 - epsilon)
    a1 = sigma * (1 + a2) / a2
    alphas = {"alpha1": a1, "alpha2": a2, "alpha3": a2, "alpha4": kz * (1 + a2), "alpha5": 0.0, "alpha6": 0.0}
    # alpha2 and alpha3 are two capacitors here
    groups = [[1.0, a1], [1.0, a2, a2, alphas["alpha4"]]]
    return alphas, groups


def structure_1(coefficients):
    """Structure 1 ratios with alpha3 = alpha2 drawn as one capacitor (equation 10).

    alpha2 is set where alpha4 and alpha5 come out equal, which is the point of the paper's Table 1.
    """
    epsilon, sigma, kz = coefficients["epsilon"], coefficients["sigma"], coefficients["kz"]
    a2 = (kz + epsilon) / (1 - epsilon - kz)
    a4 = kz * (1 + a2)
    a5 = a2 - epsilon * (1 + a2)
    a1 = sigma * (1 + a2) / a2
    alphas = {"alpha1": a1, "alpha2": a2, "alpha3": a2, "alpha4": a4, "alpha5": a5, "alpha6": 0.0}
    groups = [[1.0, a1], [1.0, a2, a4, a5]]
    return alphas, groups


def structure_3(coefficients, sensitivity=SENSITIVITY_TARGET, alpha6=None):
    """Structure 3 ratios with alpha3 = alpha2 (equations 10a, 10b and 12).

    Two choices are free. alpha2 is set so that the largest |S^Q| of the paper's Table 2,
    (1/(1 - beta) + 1/2) alpha2 / (1 + alpha2), equals sensitivity, but no further than the point
    where alpha4 reaches alpha5, beyond which the total capacitance stops falling. alpha6 defaults to
    alpha1, which gives the least total capacitance in OTA1's group.
    """
    epsilon, sigma, kz = coefficients["epsilon"], coefficients["sigma"], coefficients["kz"]
    share = sensitivity / (1 / epsilon + 0.5)
    if not 0 < share < 1:
        raise ValueError(f"max |S^Q| {sensitivity} is out of reach at 1 - beta = {epsilon:.6g}")
    a2 = share / (1 - share)
    balance = kz + sigma + epsilon
    if alpha6 is None and balance < 1:
        a2 = min(a2, balance / (1 - balance))

    a5 = a2 - epsilon * (1 + a2)
    if a5 <= 0:
        raise ValueError(f"max |S^Q| {sensitivity} leaves alpha5 at or below zero")
    a1 = sigma * (1 + a2) / a2
    a6 = a1 if alpha6 is None else float(alpha6)
    a4 = kz * (1 + a2) + a2 * a6
    if a6 <= 0 or a4 <= 0:
        raise ValueError(f"alpha6 {a6:.6g} leaves a ratio at or below zero")

    alphas = {"alpha1": a1, "alpha2": a2, "alpha3": a2, "alpha4": a4, "alpha5": a5, "alpha6": a6}
    groups = [[1.0, a1, a6], [1.0, a2, a4, a5]]
    return alphas, groups


def design(q=DESIGN_Q, ratio=DESIGN_RATIO, gain_db=DESIGN_GAIN_DB, sensitivity=SENSITIVITY_TARGET, alpha6=None):
    """Structure 3 ratios and the characteristic coefficients they realise."""
    coefficients = pole_placement(q, ratio, gain_db)
    alphas, groups = structure_3(coefficients, sensitivity, alpha6)
    result = dict(alphas)
    result.update({name: coefficients[name] for name in ("kz", "alpha", "beta")})
    result["delta"] = alphas["alpha2"] - alphas["alpha5"]
    result["total_capacitance"] = total_capacitance(groups)
    result["spread"] = spread(groups)
    result["max_sq"] = max(abs(value) for value in q_sensitivities(alphas).values())
    result["max_sq_table2"] = table2_max_sq(alphas)
    return result


def cap_cmim_ff(w_um, l_um, area_ff_per_um2=AREA_FF_PER_UM2):
    return area_ff_per_um2 * w_um * l_um + PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def _snap(length_um):
    return round(round(length_um / GRID_UM) * GRID_UM, 6)


def _square_side(value_ff):
    a, b = AREA_FF_PER_UM2, 4 * PERIMETER_FF_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * value_ff)) / (2 * a)


# a trim within this of its target is close enough, and of such shapes the squarest is drawn rather
# than the closest. A move of the target by less than this, as between one extraction and the next,
# can still change the drawn shape.
TRIM_TOLERANCE_FF = 0.01


def _trim(value_ff):
    # near-square rectangle on the grid: a few widths around the square side, each with its best length
    side = _snap(_square_side(value_ff))
    shapes = []
    for offset in range(-10, 11):
        w = max(_snap(side + offset * GRID_UM), MIN_SIDE_UM)
        l_exact = (value_ff - 2 * PERIMETER_FF_PER_UM * w) / (AREA_FF_PER_UM2 * w + 2 * PERIMETER_FF_PER_UM)
        l = max(_snap(l_exact), MIN_SIDE_UM)
        shapes.append((abs(cap_cmim_ff(w, l) - value_ff), abs(w - l), w, l))
    close = [shape for shape in shapes if shape[0] <= TRIM_TOLERANCE_FF]
    if close:
        _, _, w, l = min(close, key=lambda shape: (shape[1], shape[0]))
    else:
        _, _, w, l = min(shapes)
    return w, l


def _minimum_trim_ff():
    return cap_cmim_ff(MIN_SIDE_UM, MIN_SIDE_UM)


def _realise(target_ff, unit_ff, units=None):
    """Whole units plus one trim for target_ff; a remainder below the kit minimum borrows one unit."""
    if units is None:
        units = int(math.floor(target_ff / unit_ff + 1e-9))
    remainder = target_ff - units * unit_ff
    if remainder < 1e-3:
        return units, None
    if remainder < _minimum_trim_ff():
        if units == 0:
            raise ValueError(f"{target_ff:.3f} fF is below the smallest cap_cmim ({_minimum_trim_ff():.3f} fF)")
        units -= 1
        remainder += unit_ff
    return units, _trim(remainder)


# (name, role, group, integrating capacitor, plus plate, minus plate)
NETWORK = (
    ("C_A", "OTA1 integrating", "ota1", "C_A", "sum1", "v1"),
    ("alpha1", "out into OTA1, inverting, undelayed", "ota1", "C_A",
     "sum1 in ph2e, vcm in ph1e", "out in ph2, vcm in ph1"),
    ("alpha6", "unswitched feed-in", "ota1", "C_A", "sum1", "vin, vcm while clrd"),
    ("C_B", "OTA2 integrating", "ota2", "C_B", "sum2", "out"),
    ("alpha23", "alpha2 and alpha3, alpha5's units (with delta)", "ota2", "C_B",
     "vcm in ph2e, sum2 in ph1e", "v1 in ph2, out in ph1"),
    ("delta", "alpha2 - alpha5, beside alpha23", "ota2", "C_B",
     "vcm in ph2e, sum2 in ph1e", "v1 in ph2, out in ph1"),
    ("alpha4", "switched feed-in, delayed", "ota2", "C_B", "vcm in ph2e, sum2 in ph1e", "vin in ph2, vcm in ph1"),
    ("alpha5", "positive feedback, delayed", "ota2", "C_B", "vcm in ph2e, sum2 in ph1e", "out in ph2, vcm in ph1"),
)


def ratios(values, driven=None):
    """alpha1 to alpha6 of capacitor values in fF (alpha23 with delta in it), and any driven-plate
    couplings to sum2 (DRIVEN_NAMES, in fF) over C_B."""
    a2 = values["alpha23"] / values["C_B"]
    result = {"alpha1": values["alpha1"] / values["C_A"], "alpha2": a2, "alpha3": a2,
              "alpha4": values["alpha4"] / values["C_B"], "alpha5": values["alpha5"] / values["C_B"],
              "alpha6": values["alpha6"] / values["C_A"]}
    result.update({name: value / values["C_B"] for name, value in (driven or {}).items()})
    return result


def wired_alphas(values_ff, wiring, lag=0.0):
    """Ratios of capacitor values in fF (delta apart) with the wiring of the drawn array added:
    wiring = (WIRING_FF, DRIVEN_FF) of ustab/wiring_table.py, or None for the drawn ratios alone;
    lag is OTA1's lag in periods (OTA1_LAG for the circuit), 0 for the capacitors alone."""
    values = dict(values_ff)
    values["alpha23"] = values["alpha23"] + values.pop("delta")
    extra, driven = wiring if wiring else ({}, {})
    for name, value in extra.items():
        values[name] += value
    result = ratios(values, driven)
    if lag:
        result[LAG_NAME] = lag
    return result


class WiringMismatch(ValueError):
    pass


def extracted_wiring(alphas=None, unit_ff=UNIT_FF):
    """The wiring table of the drawn array, from its last extraction (ustab/wiring_table.py).

    The table belongs to the array of one design point (Q, fs/f0, peak gain and unit), which it
    carries. Given the ratios and unit of a design, WiringMismatch is raised unless they are that
    design point's.
    """
    from ustab import wiring_table
    if alphas is not None:
        names = {"q": "DESIGN_Q", "ratio": "DESIGN_RATIO", "gain_db": "DESIGN_GAIN_DB", "unit_ff": "DESIGN_UNIT_FF"}
        missing = [name for name in names.values() if not hasattr(wiring_table, name)]
        if missing:
            raise WiringMismatch(f"the wiring table carries no design point ({', '.join(missing)} missing)")
        table = {key: float(getattr(wiring_table, name)) for key, name in names.items()}
        nominal = response({name: alphas[name] for name in ALPHA_NAMES})
        asked = {"q": nominal.q, "ratio": FS_HZ / nominal.f0_hz, "gain_db": nominal.peak_gain_db, "unit_ff": unit_ff}
        if any(abs(asked[key] - table[key]) > 1e-6 * max(1.0, abs(table[key])) for key in table):
            raise WiringMismatch(
                f"the wiring table belongs to the array of Q {table['q']:g}, fs/f0 {table['ratio']:g}, "
                f"{table['gain_db']:+.2f} dB and {table['unit_ff']:g} fF units, not to Q {asked['q']:.4g}, "
                f"fs/f0 {asked['ratio']:.4g}, {asked['gain_db']:+.2f} dB and {asked['unit_ff']:g} fF units")
    return wiring_table.WIRING_FF, wiring_table.DRIVEN_FF


def _delta_against_wiring(values, wiring, q):
    """delta in fF for which the wired network has pole Q q (bisection on 1/Q, which rises with delta
    and is negative where the network grows)."""
    def damping(delta):
        return 1 / response(wired_alphas(dict(values, delta=delta), wiring)).q
    low, high = 0.05 * values["delta"], 5.0 * values["delta"]
    if not (damping(low) < 1 / q < damping(high)):
        raise ValueError(f"no delta between {low:.3f} and {high:.3f} fF gives Q {q:g} with the wiring")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if damping(middle) < 1 / q:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _alpha4_against_wiring(values, wiring, gain_db, lag):
    """alpha4 in fF for which the wired network with OTA1's lag has the peak gain gain_db (bisection;
    the gain coefficient alpha4 - alpha3 alpha6 rises with alpha4)."""
    def peak(alpha4):
        return response(wired_alphas(dict(values, alpha4=alpha4), wiring, lag)).peak_gain_db
    low, high = 0.9 * values["alpha4"], 1.2 * values["alpha4"]
    if not (peak(low) < gain_db < peak(high)):
        raise ValueError(f"no alpha4 between {low:.3f} and {high:.3f} fF gives {gain_db:+.2f} dB with the wiring")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if peak(middle) < gain_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def capacitor_table(unit_ff=UNIT_FF, alphas=None, smallest_units=None, wiring="extracted", lag=None):
    """cap_cmim sizes for every capacitor of the network.

    Each OTA's group is scaled so that its smallest capacitor is a whole number of units
    (smallest_units, 4 for OTA1 and 2 for OTA2 by default). alpha23 repeats alpha5's units and trim,
    and delta carries alpha2 - alpha5, so that the small difference that sets Q is one capacitor.
    With wiring (see wired_alphas), delta is set so that the network with that wiring has the Q of
    the design, and then alpha4 so that it has the design's peak gain: the drawn array's driven
    plates couple to sum2 and take damping away (see DRIVEN_NAMES), delta is the one capacitor that
    sets the damping, and the larger delta also takes from the gain coefficient alpha4 - alpha3 alpha6.
    alpha4 is set with a lag of OTA1 in the network (lag, ALPHA4_LAG by default), which makes alpha6 act
    smaller on a moving vin and raises the gain coefficient; the lag leaves the poles where they are.
    wiring = "extracted" takes the table of the last extraction (extracted_wiring), and raises
    WiringMismatch for any design point but the drawn array's; None draws the design's ratios alone,
    with neither the wiring nor the lag, and then a lag raises ValueError.
    """
    if not (isinstance(unit_ff, (int, float)) and math.isfinite(unit_ff) and unit_ff > 0):
        raise ValueError(f"unit capacitance must be a positive number of fF, got {unit_ff}")
    if unit_ff < _minimum_trim_ff():
        raise ValueError(f"unit of {unit_ff} fF is below the smallest cap_cmim ({_minimum_trim_ff():.3f} fF)")
    if not wiring and lag is not None:
        raise ValueError("a lag is only set against the wiring, and no wiring is given")
    alphas = design() if alphas is None else alphas
    a1, a2, a3, a4, a5, a6 = _alphas(alphas)
    if abs(a2 - a3) > 1e-12 * max(a2, 1):
        raise ValueError("alpha2 and alpha3 must be equal to share one capacitor")
    smallest_units = dict(SMALLEST_UNITS, **(smallest_units or {}))

    side = _snap(_square_side(unit_ff))
    unit_value = cap_cmim_ff(side, side)
    scale = {
        "ota1": smallest_units["ota1"] * unit_value / min(1.0, a1, a6),
        "ota2": smallest_units["ota2"] * unit_value / min(1.0, a2, a4, a5),
    }
    targets = {"C_A": scale["ota1"], "alpha1": a1 * scale["ota1"], "alpha6": a6 * scale["ota1"],
               "C_B": scale["ota2"], "alpha4": a4 * scale["ota2"], "alpha5": a5 * scale["ota2"]}

    shapes = {name: _realise(value, unit_value) for name, value in targets.items()}
    targets["alpha23"] = targets["alpha5"]
    shapes["alpha23"] = shapes["alpha5"]
    alpha5_value = shapes["alpha5"][0] * unit_value + (cap_cmim_ff(*shapes["alpha5"][1]) if shapes["alpha5"][1] else 0)
    targets["delta"] = a2 * scale["ota2"] - alpha5_value
    if targets["delta"] <= 0:
        raise ValueError("alpha2 does not exceed alpha5")
    if wiring == "extracted":
        wiring = extracted_wiring(alphas, unit_ff)
    if wiring:
        drawn = {name: units * unit_value + (cap_cmim_ff(*trim) if trim else 0.0)
                 for name, (units, trim) in shapes.items() if name != "delta"}
        drawn["delta"] = targets["delta"]
        designed = response(alphas)
        targets["delta"] = _delta_against_wiring(drawn, wiring, designed.q)
        drawn["delta"] = targets["delta"]
        targets["alpha4"] = _alpha4_against_wiring(drawn, wiring, designed.peak_gain_db,
                                                   ALPHA4_LAG if lag is None else lag)
        shapes["alpha4"] = _realise(targets["alpha4"], unit_value)
    shapes["delta"] = _realise(targets["delta"], unit_value, units=0)

    values = {}
    for name, (units, trim) in shapes.items():
        values[name] = units * unit_value + (cap_cmim_ff(*trim) if trim else 0.0)

    table = []
    for name, role, group, integrating, plus, minus in NETWORK:
        units, trim = shapes[name]
        table.append(Capacitor(
            name=name, role=role, group=group, plus_node_side=plus, minus_node_side=minus,
            units=units, unit_w_um=side, unit_l_um=side,
            trim_w_um=trim[0] if trim else None, trim_l_um=trim[1] if trim else None,
            target_ff=targets[name], value_ff=values[name], ratio=values[name] / values[integrating]))
    return table


def realised_alphas(table, area_ff_per_um2=AREA_FF_PER_UM2):
    """Ratios of a capacitor table, optionally with the area capacitance of another corner."""
    values = {}
    for entry in table:
        value = entry.units * cap_cmim_ff(entry.unit_w_um, entry.unit_l_um, area_ff_per_um2)
        if entry.trim_w_um:
            value += cap_cmim_ff(entry.trim_w_um, entry.trim_l_um, area_ff_per_um2)
        values[entry.name] = value
    return wired_alphas(values, None)


def report(q, ratio, gain_db, unit_ff, ks_db):
    lines = []
    paper = pole_placement(q, ratio, 0.0, places=PAPER_PLACES)
    exact = pole_placement(q, ratio, 0.0)
    lines += [f"pole placement at Q {q:g}, fs/f0 {ratio:g}, 0 dB peak",
              f"  {'coefficient':<12}{'six places':>14}{'exact':>14}"]
    for name in ("kz", "alpha", "beta"):
        lines.append(f"  {name:<12}{paper[name]:>14.6f}{exact[name]:>14.8f}")

    table1 = pole_placement(q, ratio, ks_db, places=PAPER_PLACES)
    lines += ["", f"minimum ratio at Ks {ks_db:g} dB, six-place coefficients (alpha3 = alpha2)",
              f"  {'structure':<18}{'min ratio':>12}{'C_T':>10}"]
    for label, build in (("Fleischer-Laker", fleischer_laker), ("structure 1", structure_1)):
        alphas, groups = build(table1)
        smallest = min(value for value in alphas.values() if value > 0)
        lines.append(f"  {label:<18}{smallest:>12.6f}{total_capacitance(groups):>10.2f}")

    coefficients = pole_placement(q, ratio, gain_db)
    columns = [("Fleischer-Laker", fleischer_laker), ("structure 1", structure_1), ("structure 3", structure_3)]
    built = [(label,) + build(coefficients) for label, build in columns]
    lines += ["", f"structures at {gain_db:g} dB peak gain, exact coefficients (alpha3 = alpha2)",
              "  " + f"{'':<22}" + "".join(f"{label:>17}" for label, _, _ in built)]
    rows = [(name, lambda alphas, groups, name=name: f"{alphas[name]:.6f}") for name in ALPHA_NAMES]
    rows += [
        ("min ratio", lambda alphas, groups: f"{min(value for value in alphas.values() if value > 0):.6f}"),
        ("spread", lambda alphas, groups: f"{spread(groups):.2f}"),
        ("max |S^Q| Table 2", lambda alphas, groups: f"{table2_max_sq(alphas):.2f}"),
        ("max |S^Q| exact", lambda alphas, groups: f"{max(abs(v) for v in q_sensitivities(alphas).values()):.2f}"),
        ("C_T (units)", lambda alphas, groups: f"{total_capacitance(groups):.2f}"),
    ]
    for label, cell in rows:
        lines.append(f"  {label:<22}" + "".join(f"{cell(alphas, groups):>17}" for _, alphas, groups in built))

    chosen = design(q, ratio, gain_db)
    nominal = response(chosen)
    lines += ["", f"structure 3 choice: alpha2 from max |S^Q| {SENSITIVITY_TARGET} in the Table 2 form "
              "(or where alpha4 reaches alpha5, if sooner), alpha6 = alpha1",
              f"  delta (alpha2 - alpha5) {chosen['delta']:.6f}, max |S^Q| {chosen['max_sq_table2']:.2f} "
              f"(Table 2) and {chosen['max_sq']:.2f} (exact), C_T {chosen['total_capacitance']:.2f} units",
              f"  Q {nominal.q:.3f}, f0 fs/{FS_HZ / nominal.f0_hz:.4f}, peak {nominal.peak_gain_db:+.3f} dB"]

    try:
        table = capacitor_table(unit_ff, chosen)
        wired = True
    except WiringMismatch as mismatch:
        table = capacitor_table(unit_ff, chosen, wiring=None)
        wired = False
        lines += ["", str(mismatch),
                  "so the capacitors below are the design's ratios alone, without that wiring or OTA1's lag"]
    unit = table[0]
    lines += ["", f"cap_cmim sizes, unit {unit.unit_w_um:.3f} x {unit.unit_l_um:.3f} um "
              f"({cap_cmim_ff(unit.unit_w_um, unit.unit_l_um):.3f} fF), PLUS on the summing side",
              f"  {'name':<9}{'units':>6}{'trim w x l (um)':>18}{'target fF':>11}{'value fF':>10}{'ratio':>10}"
              f"  plus plate"]
    for entry in table:
        trim = f"{entry.trim_w_um:.3f} x {entry.trim_l_um:.3f}" if entry.trim_w_um else "-"
        lines.append(f"  {entry.name:<9}{entry.units:>6}{trim:>18}{entry.target_ff:>11.3f}{entry.value_ff:>10.3f}"
                     f"{entry.ratio:>10.6f}  {entry.plus_node_side}")
    total = sum(entry.value_ff for entry in table)
    lines.append(f"  total {total:.1f} fF")

    if wired:
        values = {entry.name: entry.value_ff for entry in table}
        lagging = response(wired_alphas(values, extracted_wiring(), OTA1_LAG))
        held = response(wired_alphas(values, extracted_wiring()))
        lines += ["", "delta and alpha4 are set against the wiring of the drawn array (ustab/wiring_table.py),",
                  f"alpha4 with half of OTA1's lag of {OTA1_LAG:.5f} periods ({OTA1_GBW_HZ / 1e6:.2f} MHz gain-bandwidth, "
                  f"the middle of {OTA1_GBW_RANGE_HZ[0] / 1e6:.2f} to {OTA1_GBW_RANGE_HZ[1] / 1e6:.2f} MHz)",
                  f"  with the wiring and OTA1's lag: Q {lagging.q:.3f}, f0 {lagging.f0_hz:.2f} Hz "
                  f"(fs/{FS_HZ / lagging.f0_hz:.4f}), peak {lagging.peak_gain_db:+.3f} dB",
                  f"  with the wiring and no lag (ustab4's second section): peak {held.peak_gain_db:+.3f} dB"]
    lines += ["", "realised network, drawn capacitors alone"]
    for label, area in (("typical", AREA_FF_PER_UM2), ("area -10%", 0.9 * AREA_FF_PER_UM2),
                        ("area +10%", 1.1 * AREA_FF_PER_UM2)):
        realised = response(realised_alphas(table, area))
        lines.append(f"  {label:<10} Q {realised.q:.3f}, f0 {realised.f0_hz:.2f} Hz (fs/{FS_HZ / realised.f0_hz:.4f}), "
                     f"peak {realised.peak_gain_db:+.3f} dB")
    return "\n".join(lines)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"ustab.solver: {message}\n")
        raise SystemExit(2)


def main(argv=None):
    parser = _Parser(prog="python3 -m ustab.solver", description=__doc__.splitlines()[0])
    parser.add_argument("--q", type=float, default=DESIGN_Q)
    parser.add_argument("--ratio", type=float, default=DESIGN_RATIO, help="fs/f0")
    parser.add_argument("--gain-db", type=float, default=DESIGN_GAIN_DB)
    parser.add_argument("--unit-ff", type=float, default=UNIT_FF)
    parser.add_argument("--ks-db", type=float, default=10.0, help="peak gain for the Table 1 minimum ratios")
    args = parser.parse_args(argv)

    try:
        _check_design_arguments(args.q, args.ratio, args.gain_db)
        if not math.isfinite(args.ks_db):
            raise ValueError(f"Ks must be a finite number of dB, got {args.ks_db}")
        if not (math.isfinite(args.unit_ff) and args.unit_ff > 0):
            raise ValueError(f"unit capacitance must be a positive number of fF, got {args.unit_ff}")
        text = report(args.q, args.ratio, args.gain_db, args.unit_ff, args.ks_db)
    except ValueError as error:
        sys.stderr.write(f"ustab.solver: {error}\n")
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
