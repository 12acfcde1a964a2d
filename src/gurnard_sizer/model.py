# ============================================================================
# model.py
# Design equations of the MO-CCCCTA universal biquad
# ============================================================================

"""Design-equation model of the three-CCCCTA current-mode biquad.

The node map is that of the design (doc/design.md, section 2): node P holds Iin, Y1,
the inverted copy -Z1 (sensed by gm1) and the damping copy of Z2; node B
holds C1, -O1, -O2 and Y2; node A holds C2 and the main Z2 (sensed by gm2);
node N3 holds X3, Z3 (sensed by gm3) and the band-pass copy of Z2. X1, X2
and Y3 sit at AGND. The outputs are LP = -O2, BP = -O3, BR = +O1,
HP = +O1 + +O2 and AP = +O1 + +O3, each counted positive out of the cell.

Conventions: Ix leaves X, V(X) = beta*V(Y) - Rx*Ix; a Z copy sources
alpha*Ix, an inverted copy sinks it; +O sources gamma_plus*gm*V(Z), -O sinks
gamma_minus*gm*V(Z). Voltages are taken from AGND.

Every reported quantity has two routes: closed forms (the reference paper's
and the derived numerators) and the nodal solution or a finite difference.
"""

import cmath
import dataclasses
import math

import numpy

# ============================================================================
# Constants
# ============================================================================

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
ZERO_CELSIUS     = 273.15           # K
ROOM_CELSIUS     = 27.0             # trim and reference temperature
UNIT_CURRENT     = 0.8126e-6        # A, Iu at 27 C: 0.5 MHz of fo per fo code
OUTPUTS          = ("lp", "bp", "br", "hp", "ap")
Q_CODES          = (0.5, 1.0, 2.0, 4.0)
FO_CODE_STEP_HZ  = 0.5e6
FO_CODES         = range(1, 32)     # code 0 carries no bias
TRIM_LOW         = 0.775            # trim code 0
TRIM_STEP        = 0.036            # per trim code, codes 0 to 15
TRIM_CODES       = range(16)
TRIM_MIDDLE      = 6                # factor 0.991, the nearest to 1
DAMP_FO_CODE     = 11               # DAMP high, and the second Q factors, from here

# Kit passives over the corners (IHP SG13G2 notes for gurnard-sizer, section 1)
RPPD_OHM_SQ      = {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}
RPPD_TC1         = 170e-6           # 1/K
CMIM_SCALE       = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}


class ModelError(ValueError):
    """A parameter that is missing, negative, zero or out of range."""


# ============================================================================
# Checks
# ============================================================================

def positive(name, value):
    """value as a float; a missing, non-finite, zero or negative value raises."""
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, not {value!r}")
    if number < 0:
        raise ModelError(f"{name} is negative ({number:g})")
    if number == 0:
        raise ModelError(f"{name} is zero")
    return number


def not_negative(name, value):
    """value as a float; zero passes, a negative or missing value raises."""
    if value is not None and not isinstance(value, bool):
        try:
            if float(value) == 0:
                return 0.0
        except (TypeError, ValueError):
            pass
    return positive(name, value)


def whole(name, value, allowed):
    """A whole code inside allowed, or ModelError."""
    if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
        raise ModelError(f"{name} {value!r} is not one of {allowed[0]} to {allowed[-1]}")
    return value


# ============================================================================
# Device laws
# ============================================================================

def thermal_voltage(temp_c=ROOM_CELSIUS):
    """VT = k*T/q in volts, at a temperature in degrees Celsius."""
    kelvin = positive("absolute temperature", float(temp_c) + ZERO_CELSIUS)
    return BOLTZMANN_OVER_Q * kelvin


def rx(ib, temp_c=ROOM_CELSIUS):
    """Rx = VT/(2*IB) in ohms."""
    return thermal_voltage(temp_c) / (2 * positive("IB", ib))


def gm(is_, temp_c=ROOM_CELSIUS):
    """gm = IS/(2*VT) in siemens."""
    return positive("IS", is_) / (2 * thermal_voltage(temp_c))


# ============================================================================
# Parameters
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Ratios:
    """Transfer ratios of one CCCCTA (reference paper, equations (11) to (14))."""
    alpha:       float = 1.0        # Z copy over Ix
    beta:        float = 1.0        # V(X) over V(Y)
    gamma_plus:  float = 1.0        # +O copy over gm*V(Z)
    gamma_minus: float = 1.0        # -O copy over gm*V(Z)

    def __post_init__(self):
        for field in dataclasses.fields(self):
            positive(field.name, getattr(self, field.name))


IDEAL = (Ratios(), Ratios(), Ratios())


@dataclasses.dataclass(frozen=True)
class Currents:
    """Bias currents of the three CCCCTAs, in amperes."""
    ib1: float
    is1: float
    ib2: float
    is2: float
    ib3: float
    is3: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            positive(field.name.upper(), getattr(self, field.name))

    @classmethod
    def from_mapping(cls, mapping):
        """From a mapping with every key of the class; a missing one raises."""
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in mapping]
        if missing:
            raise ModelError("missing parameter " + ", ".join(name.upper() for name in missing))
        unknown = sorted(set(mapping) - set(names))
        if unknown:
            raise ModelError("unknown parameter " + ", ".join(unknown))
        return cls(**{name: mapping[name] for name in names})


@dataclasses.dataclass(frozen=True)
class Biquad:
    """Element values of the biquad: Rx and gm of each CCCCTA, C1, C2 and P."""
    rx1: float
    rx2: float
    rx3: float
    gm1: float
    gm2: float
    gm3: float
    c1:  float
    c2:  float
    cp:  float = 0.0                # capacitance on node P
    ratios: tuple = IDEAL
    z1_inverted: bool = True        # False: the non-inverted Z1 of review finding 1

    def __post_init__(self):
        for name in ("rx1", "rx2", "rx3", "gm1", "gm2", "gm3", "c1", "c2"):
            positive(name, getattr(self, name))
        not_negative("cp", self.cp)
        if len(self.ratios) != 3 or not all(isinstance(r, Ratios) for r in self.ratios):
            raise ModelError("ratios must hold three Ratios, one a CCCCTA")

    @classmethod
    def from_currents(cls, currents, c1, c2, temp_c=ROOM_CELSIUS, series_x2=0.0, cp=0.0,
                      ratios=IDEAL, z1_inverted=True):
        """From bias currents; series_x2 adds to Rx2 (emitter and AGND resistance)."""
        if not isinstance(currents, Currents):
            raise ModelError("currents must be a Currents")
        return cls(rx1=rx(currents.ib1, temp_c),
                   rx2=rx(currents.ib2, temp_c) + not_negative("series_x2", series_x2),
                   rx3=rx(currents.ib3, temp_c),
                   gm1=gm(currents.is1, temp_c),
                   gm2=gm(currents.is2, temp_c),
                   gm3=gm(currents.is3, temp_c),
                   c1=positive("C1", c1), c2=positive("C2", c2), cp=cp,
                   ratios=ratios, z1_inverted=z1_inverted)


# ============================================================================
# Pole frequency, Q and bandwidth
# ============================================================================

def denominator(b):
    """(a2, a1, a0) of D(s) = a2*s^2 + a1*s + a0 of the derived nodal solution.

    Node P is taken without capacitance here; characteristic() carries it.
    """
    r1, r2, r3 = b.ratios
    a2 = r1.alpha * r1.beta * b.c1 * b.c2 * b.rx2
    a1 = r2.alpha * r2.beta * r1.gamma_minus * b.gm1 * b.rx1 * b.c2
    a0 = r1.alpha * r1.beta * r2.alpha * r2.beta * r2.gamma_minus * b.gm2
    return a2, a1, a0


def omega0(b):
    """Pole frequency in rad/s, sqrt(a0/a2) of the derived denominator."""
    a2, _, a0 = denominator(b)
    return math.sqrt(a0 / a2)


def fo(b):
    """Pole frequency in Hz."""
    return omega0(b) / (2 * math.pi)


def quality(b):
    """Q = sqrt(a0*a2)/a1 of the derived denominator."""
    a2, a1, a0 = denominator(b)
    return math.sqrt(a0 * a2) / a1


def bandwidth(b):
    """omega0/Q in rad/s, a1/a2 of the derived denominator."""
    a2, a1, _ = denominator(b)
    return a1 / a2


def paper_pole_q(b):
    """(omega0, Q) by the reference paper's equation (20), as printed.

    The paper's gamma_p1 is the ratio of the O1 copy that closes the loop into
    C1; in this node map that copy is -O1, so gamma_minus of CCCCTA1 stands in.
    """
    r1, r2, _ = b.ratios
    w0 = math.sqrt(r2.alpha * r2.gamma_minus * r2.beta * b.gm2 / (b.c1 * b.c2 * b.rx2))
    q = (r1.alpha * r1.beta / (r1.gamma_minus * b.gm1 * b.rx1)
         * math.sqrt(r2.gamma_minus * b.rx2 * b.gm2 * b.c1 / (r2.alpha * r2.beta * b.c2)))
    return w0, q


def ideal_pole_q(currents, c1, c2, temp_c=ROOM_CELSIUS):
    """(omega0, Q, BW) from bias currents by the paper's equations (8) to (10).

    BW is equation (8) with (2) put in, IS1*IB2/(2*VT*C1*IB1): equation (10)
    as printed lacks the 1/2 and is twice omega0/Q.
    """
    vt = thermal_voltage(temp_c)
    c1, c2 = positive("C1", c1), positive("C2", c2)
    w0 = math.sqrt(currents.is2 * currents.ib2 / (c1 * c2)) / vt
    q = 2 * currents.ib1 / currents.is1 * math.sqrt(currents.is2 * c1 / (currents.ib2 * c2))
    bw = currents.is1 * currents.ib2 / (2 * vt * c1 * currents.ib1)
    return w0, q, bw


# ============================================================================
# Transfer functions
# ============================================================================

def frequency_point(frequency):
    """s = j*2*pi*f for a frequency in Hz."""
    return 2j * math.pi * positive("frequency", frequency)


def nodes(b, s):
    """V(P), V(B), V(A), V(N3) for Iin = 1 A, by nodal analysis at s."""
    r1, r2, r3 = b.ratios
    sign = 1.0 if b.z1_inverted else -1.0
    admittance_p = sign * r1.alpha * r1.beta / b.rx1 + s * b.cp
    # Node B: s*C1*V(B) = -gn1*gm1*V(P) - gn2*gm2*V(A), with V(P) and V(A) in V(B)
    loop = r2.alpha * r2.beta / b.rx2
    coefficient = (s * b.c1 + r1.gamma_minus * b.gm1 * loop / admittance_p
                   + r2.gamma_minus * b.gm2 * loop / (s * b.c2))
    v_b = -r1.gamma_minus * b.gm1 / admittance_p / coefficient
    v_p = (1.0 + loop * v_b) / admittance_p
    v_a = loop * v_b / (s * b.c2)
    v_n3 = b.rx3 * loop * v_b / (1.0 + r3.alpha)
    return v_p, v_b, v_a, v_n3


def transfer(b, output, frequency):
    """I(output)/Iin at a frequency in Hz, from the nodal solution."""
    r1, r2, r3 = b.ratios
    v_p, _, v_a, v_n3 = nodes(b, frequency_point(frequency))
    copies = {
        "lp": -r2.gamma_minus * b.gm2 * v_a,
        "bp": -r3.gamma_minus * b.gm3 * v_n3,
        "br": r1.gamma_plus * b.gm1 * v_p,
        "hp": r1.gamma_plus * b.gm1 * v_p + r2.gamma_plus * b.gm2 * v_a,
        "ap": r1.gamma_plus * b.gm1 * v_p + r3.gamma_plus * b.gm3 * v_n3,
    }
    if output not in copies:
        raise ModelError(f"output '{output}' is not one of {', '.join(OUTPUTS)}")
    return copies[output]


def numerator(b, output):
    """(n2, n1, n0) of the derived closed-form numerator of an output.

    LP, HP and BR equal the paper's equations (15), (17) and (18) term by
    term once the paper's labels of the copies are mapped to this node map;
    BP and AP carry alpha2 more, the ratio of the Z2 copy at N3.
    """
    r1, r2, r3 = b.ratios
    k = b.gm1 * b.rx1
    loop = r2.alpha * r2.beta
    square = b.c1 * b.c2 * b.rx2
    band = loop * r1.gamma_minus * b.gm3 * b.rx3 * b.c2 / (1 + r3.alpha)
    forms = {
        "lp": (0.0, 0.0, k * loop * r1.gamma_minus * r2.gamma_minus * b.gm2),
        "bp": (0.0, k * band * r3.gamma_minus, 0.0),
        "br": (k * r1.gamma_plus * square, 0.0, k * r1.gamma_plus * loop * r2.gamma_minus * b.gm2),
        "hp": (k * r1.gamma_plus * square, 0.0,
               k * loop * b.gm2 * (r1.gamma_plus * r2.gamma_minus - r1.gamma_minus * r2.gamma_plus)),
        "ap": (k * r1.gamma_plus * square, -k * band * r3.gamma_plus,
               k * r1.gamma_plus * loop * r2.gamma_minus * b.gm2),
    }
    if output not in forms:
        raise ModelError(f"output '{output}' is not one of {', '.join(OUTPUTS)}")
    return forms[output]


def closed_transfer(b, output, frequency):
    """I(output)/Iin from the closed forms; node P must carry no capacitance."""
    if b.cp != 0 or not b.z1_inverted:
        raise ModelError("the closed forms hold only for node P without capacitance and an inverted Z1")
    s = frequency_point(frequency)
    n2, n1, n0 = numerator(b, output)
    a2, a1, a0 = denominator(b)
    return (n2 * s * s + n1 * s + n0) / (a2 * s * s + a1 * s + a0)


def passband_gain(b, output):
    """The pass-band gain: LP at DC, HP, BR and AP at infinity, BP at omega0."""
    n2, n1, n0 = numerator(b, output)
    a2, a1, a0 = denominator(b)
    if output == "lp":
        return n0 / a0
    if output == "bp":
        return n1 / a1
    return n2 / a2


def characteristic(b):
    """Coefficients, highest power first, of the nodal determinant with P's capacitance."""
    r1, r2, _ = b.ratios
    sign = 1.0 if b.z1_inverted else -1.0
    conductance_p = sign * r1.alpha * r1.beta / b.rx1
    loop = r2.alpha * r2.beta
    square = b.c1 * b.c2 * b.rx2
    return [square * b.cp,
            square * conductance_p,
            r1.gamma_minus * b.gm1 * loop * b.c2 + r2.gamma_minus * b.gm2 * loop * b.cp,
            r2.gamma_minus * b.gm2 * loop * conductance_p]


def poles(b):
    """Poles in rad/s, roots of the characteristic polynomial."""
    coefficients = characteristic(b)
    if coefficients[0] == 0:
        coefficients = coefficients[1:]
    return sorted((complex(root) for root in numpy.roots(coefficients)),
                  key=lambda pole: (pole.real, pole.imag))


def right_half_plane(b):
    """Poles with a positive real part."""
    return [pole for pole in poles(b) if pole.real > 0]


# ============================================================================
# All-pass condition
# ============================================================================

def allpass_error(b):
    """Relative mismatch of the AP s-term to the one that makes AP all-pass.

    Ideal ratios: zero when gm3*Rx3/2 = gm1*Rx1, that is IS3*IB1 = 2*IS1*IB3.
    """
    r1, _, r3 = b.ratios
    have = r3.gamma_plus * b.gm3 * b.rx3 / (1 + r3.alpha)
    want = r1.gamma_plus * b.gm1 * b.rx1 / (r1.alpha * r1.beta)
    return have / want - 1.0


def allpass_ib3(currents, ratios=IDEAL):
    """IB3 that meets the all-pass condition, the other currents held.

    Ideal ratios give IS3*IB1/(2*IS1); Rx3*gm3 = IS3/(4*IB3) at any temperature.
    """
    r1, _, r3 = ratios
    gain1 = currents.is1 / (4 * currents.ib1)
    return currents.is3 * r3.gamma_plus * r1.alpha * r1.beta / (4 * (1 + r3.alpha) * r1.gamma_plus * gain1)


# ============================================================================
# Sensitivities
# ============================================================================

ELEMENTS = ("rx1", "rx2", "rx3", "gm1", "gm2", "gm3", "c1", "c2")
RATIO_NAMES = ("alpha", "beta", "gamma_plus", "gamma_minus")

# Reference paper, equations (21) and (22); the paper's gamma_p1 is
# gamma_minus1 here, its gamma_n1 gamma_plus1 (see paper_pole_q)
OMEGA0_CLOSED = {"c1": -0.5, "c2": -0.5, "rx2": -0.5, "gm2": 0.5, "alpha2": 0.5, "beta2": 0.5,
                 "gamma_minus2": 0.5}
Q_CLOSED      = {"c2": -0.5, "alpha2": -0.5, "beta2": -0.5, "rx2": 0.5, "gm2": 0.5, "c1": 0.5,
                 "gamma_minus2": 0.5, "gamma_minus1": -1.0, "gm1": -1.0, "rx1": -1.0,
                 "alpha1": 1.0, "beta1": 1.0}
# Bias currents, from equation (9); VT in the denominator of omega0 at fixed currents
OMEGA0_CLOSED_CURRENTS = {"is2": 0.5, "ib2": 0.5, "temp_k": -1.0}
Q_CLOSED_CURRENTS      = {"ib1": 1.0, "is1": -1.0, "is2": 0.5, "ib2": -0.5}


def parameters():
    """Every element and ratio name that a sensitivity can be taken to."""
    names = list(ELEMENTS)
    names += [f"{ratio}{index}" for index in (1, 2, 3) for ratio in RATIO_NAMES]
    return names


def scaled(b, name, factor):
    """The biquad with one element or ratio multiplied by factor."""
    if name in ELEMENTS:
        return dataclasses.replace(b, **{name: getattr(b, name) * factor})
    ratio, index = name[:-1], name[-1]
    if ratio not in RATIO_NAMES or index not in "123":
        raise ModelError(f"unknown parameter '{name}'")
    ratios = list(b.ratios)
    position = int(index) - 1
    ratios[position] = dataclasses.replace(
        ratios[position], **{ratio: getattr(ratios[position], ratio) * factor})
    return dataclasses.replace(b, ratios=tuple(ratios))


def log_slope(function, step=1e-5):
    """d ln(function(x))/d ln(x) at x = 1 by a central difference."""
    up, down = function(1 + step), function(1 - step)
    return (math.log(up) - math.log(down)) / (math.log(1 + step) - math.log(1 - step))


def sensitivities(b, step=1e-5):
    """{parameter: (S of omega0, S of Q)} by finite differences of the model."""
    return {name: (log_slope(lambda factor: omega0(scaled(b, name, factor)), step),
                   log_slope(lambda factor: quality(scaled(b, name, factor)), step))
            for name in parameters()}


def closed_sensitivities():
    """{parameter: (S of omega0, S of Q)} by the paper's closed forms."""
    return {name: (OMEGA0_CLOSED.get(name, 0.0), Q_CLOSED.get(name, 0.0)) for name in parameters()}


def current_sensitivities(currents, c1, c2, temp_c=ROOM_CELSIUS, step=1e-5):
    """{current or temp_k: (S of omega0, S of Q)} by finite differences."""
    table = {}
    kelvin = float(temp_c) + ZERO_CELSIUS
    for name in ("ib1", "is1", "ib2", "is2", "ib3", "is3", "temp_k"):
        def build(factor, name=name):
            if name == "temp_k":
                return Biquad.from_currents(currents, c1, c2, kelvin * factor - ZERO_CELSIUS)
            changed = dataclasses.replace(currents, **{name: getattr(currents, name) * factor})
            return Biquad.from_currents(changed, c1, c2, temp_c)
        table[name] = (log_slope(lambda factor: omega0(build(factor)), step),
                       log_slope(lambda factor: quality(build(factor)), step))
    return table


def largest_sensitivity(table, which):
    """(parameter, value) of the largest |S| in a table; which is 'omega0' or 'q'."""
    column = {"omega0": 0, "q": 1}.get(which)
    if column is None:
        raise ModelError(f"'{which}' is neither omega0 nor q")
    if not table:
        raise ModelError("no sensitivities to pick from")
    name = max(table, key=lambda key: abs(table[key][column]))
    return name, table[name][column]


# ============================================================================
# Codes and currents (doc/design.md, section 3)
# ============================================================================

def unit_current(temp_c=ROOM_CELSIUS, trim=1.0):
    """Iu in amperes: PTAT, 0.8126 uA at 27 C, times the trim factor."""
    kelvin = positive("absolute temperature", float(temp_c) + ZERO_CELSIUS)
    return UNIT_CURRENT * kelvin / (ROOM_CELSIUS + ZERO_CELSIUS) * positive("trim", trim)


def trim_factor(trim_code):
    """Trim factor of a 4-bit code: 0.775 at code 0 to 1.315 at code 15."""
    return TRIM_LOW + TRIM_STEP * whole("trim code", trim_code, TRIM_CODES)


def q_value(q_code):
    """Q of a 2-bit Q code."""
    return Q_CODES[whole("Q code", q_code, range(len(Q_CODES)))]


def exponent(name, value):
    """A share of a Q below 1, above 0 and at most 1."""
    value = positive(name, value)
    if value > 1:
        raise ModelError(f"{name} must be at most 1, got {value}")
    return value


def code_currents(fo_code, q_code, r2, k1, k3, temp_c=ROOM_CELSIUS, trim=1.0, q_factor=1.0,
                  ap_factor=1.0, ib1_exponent=1.0, ib3_exponent=1.0):
    """Bias currents of one fo code and Q code, the AP condition kept.

    The code runs at qs, q_factor times its Q. Above Q = 1 the code lowers
    IS1 and IS3, with IB1 and IB3 held at their Q = 1 values. Below Q = 1 it
    scales IB1 by qs**ib1_exponent and IS1 by qs**(ib1_exponent - 1), and
    IS3 by qs**(ib3_exponent - 1), so that IB3 goes as qs**ib3_exponent;
    exponents of 1 lower IB1 and IB3 alone. IB3 runs at ap_factor times the
    value of the AP condition.
    """
    n = whole("fo code", fo_code, FO_CODES)
    q = q_value(q_code) * positive("Q factor", q_factor)
    r2, k1, k3 = positive("r2", r2), positive("k1", k1), positive("k3", k3)
    share1 = exponent("IB1 exponent", ib1_exponent)
    share3 = exponent("IB3 exponent", ib3_exponent)
    iu = unit_current(temp_c, trim)
    above, below = max(q, 1.0), min(q, 1.0)
    is1 = k1 * n * iu / above / below ** (1 - share1)
    ib1 = below ** share1 * k1 * n * iu / (2 * math.sqrt(r2))
    is3 = k3 * n * iu / above / below ** (1 - share3)
    return Currents(ib1=ib1, is1=is1,
                    ib2=n * iu / math.sqrt(r2), is2=n * iu * math.sqrt(r2),
                    ib3=positive("AP factor", ap_factor) * is3 * ib1 / (2 * is1), is3=is3)


def code_q_factor(q_factors, q_factors_high, fo_code, q_code):
    """The Q code's factor at one fo code: q_factors below DAMP_FO_CODE,
    q_factors_high from it on, where DAMP is high."""
    n = whole("fo code", fo_code, FO_CODES)
    whole("Q code", q_code, range(len(Q_CODES)))
    return (q_factors_high if n >= DAMP_FO_CODE else q_factors)[q_code]


def sized_code_currents(codes, fo_code, q_code, temp_c=ROOM_CELSIUS, trim=1.0):
    """code_currents with the [codes] table of a top cell's sizes: r2, k1,
    k3, the Q factor of the fo code's segment, ap_factor and the exponents."""
    return code_currents(fo_code, q_code, codes["r2"], codes["k1"], codes["k3"], temp_c, trim,
                         q_factor=code_q_factor(codes["q_factors"], codes["q_factors_high"],
                                                fo_code, q_code),
                         ap_factor=codes["ap_factor"], ib1_exponent=codes["ib1_exponent"],
                         ib3_exponent=codes["ib3_exponent"])


def code_biquad(fo_code, q_code, r2, k1, k3, c=10e-12, temp_c=ROOM_CELSIUS, trim=1.0,
                series_x2=0.0, cp=0.0):
    """The biquad of one code at C1 = C2 = c."""
    currents = code_currents(fo_code, q_code, r2, k1, k3, temp_c, trim)
    return Biquad.from_currents(currents, c, c, temp_c, series_x2=series_x2, cp=cp)


# ============================================================================
# Large-signal laws (review findings 2 and 3)
# ============================================================================

def class_a(ix, ib):
    """x = Ix/(2*IB); a value at or past the class-A limit |x| = 1 raises."""
    x = float(ix) / (2 * positive("IB", ib))
    if not abs(x) < 1:
        raise ModelError(f"Ix = {ix:g} A is past the class-A limit 2*IB = {2 * ib:g} A")
    return x


def pair_output(ix, ib, is_):
    """O of a pair driven by one class-A X follower: IS*x/(2 + x)."""
    x = class_a(ix, ib)
    return positive("IS", is_) * x / (2 + x)


def gain_cell_output(ix, ib, is_):
    """O of the translinear gain cell: IS*Ix/(4*IB), linear to the class-A limit."""
    x = class_a(ix, ib)
    return positive("IS", is_) * x / 2


def thd(law, amplitude, points=256, harmonics=range(2, 6)):
    """THD of law(amplitude*sin) over whole periods, harmonics 2 to 5, no window."""
    positive("amplitude", amplitude)
    samples = [law(amplitude * math.sin(2 * math.pi * index / points)) for index in range(points)]

    def harmonic(order):
        total = sum(value * cmath.exp(-2j * math.pi * order * index / points)
                    for index, value in enumerate(samples))
        return abs(total) * 2 / points

    fundamental = harmonic(1)
    if fundamental == 0:
        raise ModelError("the law gives no fundamental")
    return math.sqrt(sum(harmonic(order) ** 2 for order in harmonics)) / fundamental


def amplitude_at_thd(law, limit, target=0.01, iterations=60):
    """Peak input where THD reaches target, by bisection below limit.

    Raises where THD stays under the target up to 99.9 % of limit.
    """
    positive("limit", limit)
    low, high = 0.0, 0.999 * limit
    if thd(law, high) < target:
        raise ModelError(f"THD stays under {target:g} up to {high:g}")
    for _ in range(iterations):
        middle = (low + high) / 2
        if thd(law, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fo_ratio(low_code, high_code, r2, series_x2, trim=1.0, c=10e-12, temp_c=ROOM_CELSIUS):
    """fo(high)/fo(low) at the Q = 1 code; any series_x2 above zero compresses it."""
    def at(code):
        return fo(code_biquad(code, 1, r2, 1.0, 1.0, c, temp_c, trim, series_x2))
    return at(high_code) / at(low_code)


def range_passes(low_code, high_code, r2, series_x2, fo_low_max=1.0e6, fo_high_min=10.0e6,
                 c=10e-12, temp_c=ROOM_CELSIUS):
    """True when one common current scale puts fo(low) <= fo_low_max and fo(high) >= fo_high_min.

    Both fo grow with the scale, so the best scale puts fo(low) on its limit.
    """
    def fo_at(code, scale):
        return fo(code_biquad(code, 1, r2, 1.0, 1.0, c, temp_c, scale, series_x2))

    low, high = 1e-6, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if fo_at(low_code, middle) <= fo_low_max:
            low = middle
        else:
            high = middle
    return fo_at(high_code, low) >= fo_high_min


# ============================================================================
# Supply scaling after the trim (review finding 4)
# ============================================================================

def supply_scale(res="typ", cap="typ", temp_c=ROOM_CELSIUS):
    """Bias currents over their tt, 27 C value after the 27 C trim.

    The trim sets Iu*C back to nominal at 27 C; from there Iu follows T/R(T),
    so currents go as C*T/R(T) with R(T) = 1 + TC1*(T - 27 C).
    """
    if res not in RPPD_OHM_SQ or cap not in CMIM_SCALE:
        raise ModelError(f"res '{res}' or cap '{cap}' is not bcs, typ or wcs")
    kelvin = positive("absolute temperature", float(temp_c) + ZERO_CELSIUS)
    drift = 1 + RPPD_TC1 * (float(temp_c) - ROOM_CELSIUS)
    return CMIM_SCALE[cap] * kelvin / (ROOM_CELSIUS + ZERO_CELSIUS) / drift


def worst_supply_corner(corners):
    """(name, scale) of the corner with the greatest supply scale.

    corners: mapping of name to a table with res, cap and temp (typ by default).
    """
    if not corners:
        raise ModelError("no corners to pick from")
    scales = {name: supply_scale(corner.get("res", "typ"), corner.get("cap", "typ"),
                                 corner.get("temp", ROOM_CELSIUS))
              for name, corner in corners.items()}
    name = max(scales, key=scales.get)
    return name, scales[name]


def untrimmed_fo_scale(res="typ", cap="typ"):
    """fo over nominal with the trim at its middle code: 1/(R*C) at 27 C."""
    if res not in RPPD_OHM_SQ or cap not in CMIM_SCALE:
        raise ModelError(f"res '{res}' or cap '{cap}' is not bcs, typ or wcs")
    return RPPD_OHM_SQ["typ"] / RPPD_OHM_SQ[res] / CMIM_SCALE[cap]


# ============================================================================
# Published points (reference paper, section 4)
# ============================================================================

PUBLISHED_C = 0.2e-9
PUBLISHED_POINT = {"ib1": 60e-6, "is1": 240e-6, "ib2": 60e-6, "is2": 240e-6,
                   "ib3": 30e-6, "is3": 240e-6}
PUBLISHED_FO_HZ = 3.58e6
# IS1: simulated Q, the other currents of the published point
PUBLISHED_Q_SWEEP = ((30e-6, 7.2), (60e-6, 3.81), (120e-6, 1.91), (240e-6, 0.96), (480e-6, 0.49))
# IB2 = IS2: simulated fo, with IB1 = 240 uA, IB3 = 30 uA, IS1 = IS3 = 240 uA
PUBLISHED_FO_SWEEP = ((60e-6, 1.75e6), (120e-6, 3.43e6), (280e-6, 7.52e6))


def published_q_point(is1):
    """The published point with IS1 changed (Q sweep)."""
    return Currents.from_mapping(dict(PUBLISHED_POINT, is1=is1))


def published_fo_point(current):
    """The fo sweep point with IB2 = IS2 = current and IB1 = 240 uA."""
    return Currents.from_mapping(dict(PUBLISHED_POINT, ib1=240e-6, ib2=current, is2=current))
