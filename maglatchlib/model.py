"""Coupled-inverter hand model

Closed forms for the precharged cross-coupled inverter pair after the thesis on
the digital stochastic magnetic field sensor array, chapter 3 (Digital
stochastic sensors). Section 3.1 (Coupled inverters) gives the difference
dV = V1 - V2 and the time it takes to reach a threshold vr; section 3.2 (Noise
in the coupled inverter) gives the spread of dV and the probabilities of a one,
a zero and a metastable result.

Units are V, s, A, F and 1/s. gamma = C2/C1 = G1/G2. vtp is the PMOS threshold
magnitude |Vtp|; a negative value is read as its magnitude, as a PDK states it.

The model follows the thesis's derivation where a printed equation departs
from it. The common-mode coefficient is 1/sqrt(gamma) - sqrt(gamma), as in
eqs. 3.40 and 3.46, not the (1 - sqrt(gamma))/sqrt(gamma) of eqs. 3.11, 3.14,
3.20 and 3.21. The trip voltage is H2 = (VDD - |Vtp| + Vtn)/2, from eq. 3.24
rather than eq. 3.31. Eq. 3.65 is read as Phi((Vr e^(-G1 t) - mu)/sigma).
Currents are drawn from the nodes as in eq. 3.22, so dI = I1 - I2 > 0 drives
dV negative and each printed dI/H1 term becomes -dI/H1; node 1's rate pairs V2
with I1, so u10 = V1(0) - H2 + I2/H1.
"""

import math

# Stop the threshold search short of cosh overflow
RATE_TIME_LIMIT = 700.0
DOUBLINGS = 64

# Allow halving down to subnormal times
HALVINGS = 1100

# Fix the bisection count: a bracket no wider than its lower end, halved
# 45 times, holds the root to a relative 2**-45, below 1e-12
BISECTIONS = 45


class ModelError(ValueError):
    """A refused input; the message names the parameter."""


def _number(name, value):
    # Refuse text, bools and non-finite values
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0.0:
        raise ModelError(f"{name} must be above zero, not {number:g}")
    return number


def _not_negative(name, value):
    number = _number(name, value)
    if number < 0.0:
        raise ModelError(f"{name} must not be negative, not {number:g}")
    return number


def _nonzero(name, value, case):
    number = _number(name, value)
    if number == 0.0:
        raise ModelError(f"{name} must not be zero in {case}")
    return number


def _below_threshold(dv0, vr):
    dv0 = _number("dv0", dv0)
    if abs(dv0) >= vr:
        raise ModelError(f"|dv0| must be below vr = {vr:g}, not {abs(dv0):g}")
    return dv0


def _not_one(gamma, case):
    gamma = _positive("gamma", gamma)
    if gamma == 1.0:
        raise ModelError(f"gamma must differ from 1 in {case}")
    return gamma


def _current_shift(di, h1, name="di"):
    # Ask for h1 only with current
    di = _number(name, di)
    if h1 is None:
        if di != 0.0:
            raise ModelError(f"h1 is required when {name} is not zero, {name} = {di:g}")
        return 0.0
    return di / _positive("h1", h1)


def _overdrive(vdd, vtn, vtp):
    vdd = _positive("vdd", vdd)
    vtn = _number("vtn", vtn)
    vtp = abs(_number("vtp", vtp))
    overdrive = vdd - vtn - vtp
    if overdrive <= 0.0:
        raise ModelError(f"vdd - vtn - |vtp| must be above zero for gain, not {overdrive:g}")
    return vdd, vtn, vtp, overdrive


def _hyperbolic(rate_time):
    # Refuse an overflowing time
    try:
        return math.cosh(rate_time), math.sinh(rate_time)
    except OverflowError:
        raise ModelError(f"t is too large: G1 t / sqrt(gamma) = {rate_time:g} overflows") from None


def _growth(rate_time):
    try:
        return math.exp(rate_time)
    except OverflowError:
        raise ModelError(f"t is too large: G1 t = {rate_time:g} overflows") from None


def _growth_less_one(rate_time):
    try:
        return math.expm1(rate_time)
    except OverflowError:
        raise ModelError(f"t is too large: G1 t = {rate_time:g} overflows") from None


def _phi(x):
    # Use erfc so that the far tails keep their digits
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def _log_ratio(vr, magnitude):
    # Take ln(vr / |dv0|) through log1p
    # vr - |dv0| is exact when the two are close, so a start just below vr keeps its digits.
    return math.log1p((vr - magnitude) / magnitude)


def gain(beta, capacitance, vdd, vtn, vtp):
    """Small-signal rate G1 = beta (VDD - Vtn - |Vtp|) / C1 in 1/s."""
    # Thesis 3.1.2, eq. 3.26 (the G1 of 3.1.1 when vtn = |vtp|)
    beta = _positive("beta", beta)
    capacitance = _positive("capacitance", capacitance)
    overdrive = _overdrive(vdd, vtn, vtp)[3]
    return beta * overdrive / capacitance


def transconductance(beta, vdd, vtn, vtp):
    """Pair transconductance H1 = beta (VDD - Vtn - |Vtp|) in A/V."""
    # Thesis 3.1.2, eq. 3.30
    beta = _positive("beta", beta)
    overdrive = _overdrive(vdd, vtn, vtp)[3]
    return beta * overdrive


def trip_voltage(vdd, vtn, vtp):
    """Trip voltage H2 = (VDD - |Vtp| + Vtn) / 2 of the matched inverters."""
    # Thesis 3.1.2, eq. 3.31 with the +|Vtp|^2 of eq. 3.24
    vdd, vtn, vtp, _ = _overdrive(vdd, vtn, vtp)
    return (vdd - vtp + vtn) / 2.0


def _terms(dv0, g1, gamma, u10, di, h1):
    # Split dV into cosh and sinh terms
    dv0 = _number("dv0", dv0)
    g1 = _positive("g1", g1)
    gamma = _positive("gamma", gamma)
    u10 = _number("u10", u10)
    shift = _current_shift(di, h1)
    root = math.sqrt(gamma)
    even = dv0 - shift
    odd = root * even + u10 * (1.0 / root - root)
    return shift, even, odd, g1 / root


def _evaluate(terms, t):
    offset, even, odd, rate = terms
    cosh, sinh = _hyperbolic(rate * t)
    return offset + even * cosh + odd * sinh


def difference(t, dv0, g1, gamma=1.0, u10=0.0, di=0.0, h1=None):
    """Difference dV(t) = V1 - V2 with unequal capacitances and currents.

    u10 = V1(0) - H2 + I2/H1 (V1(0) - VDD/2 without currents); di = I1 - I2,
    drawn from the nodes; h1 is required when di is not zero.
    """
    # Thesis 3.1.2, eq. 3.40 with the current sign of eq. 3.22
    t = _not_negative("t", t)
    return _evaluate(_terms(dv0, g1, gamma, u10, di, h1), t)


def difference_a2(t, dv0, g1):
    """Case A2 (gamma = 1, no current): dV(t) = dV(0) e^(G1 t)."""
    # Thesis 3.1.1, eq. 3.18
    t = _not_negative("t", t)
    dv0 = _number("dv0", dv0)
    g1 = _positive("g1", g1)
    return dv0 * _growth(g1 * t)


def _logarithmic_time(vr, dv0, g1, case):
    vr = _positive("vr", vr)
    dv0 = _below_threshold(_nonzero("dv0", dv0, case), vr)
    g1 = _positive("g1", g1)
    return _log_ratio(vr, abs(dv0)) / g1


def time_a2(vr, dv0, g1):
    """Case A2: time for |dV| to reach vr, ln(vr / |dV(0)|) / G1."""
    # Thesis 3.1.1, eq. 3.19
    return _logarithmic_time(vr, dv0, g1, "case A2")


def difference_a3(t, g1, gamma, u10):
    """Case A3 (dV(0) = 0, no current): growth from unequal capacitances.

    u10 = V1(0) - VDD/2.
    """
    # Thesis 3.1.1, eq. 3.20 with the coefficient of eq. 3.46
    t = _not_negative("t", t)
    g1 = _positive("g1", g1)
    gamma = _positive("gamma", gamma)
    u10 = _number("u10", u10)
    root = math.sqrt(gamma)
    return u10 * (1.0 / root - root) * _hyperbolic(g1 * t / root)[1]


def time_a3(vr, g1, gamma, u10):
    """Case A3: time for |dV| to reach vr.

    dV reaches +vr when u10 (1/sqrt(gamma) - sqrt(gamma)) > 0, e.g. gamma < 1
    with V1(0) above VDD/2, and -vr otherwise.
    """
    # Thesis 3.1.1, eq. 3.21 with the coefficient of eq. 3.46
    vr = _positive("vr", vr)
    g1 = _positive("g1", g1)
    gamma = _not_one(gamma, "case A3")
    u10 = _nonzero("u10", u10, "case A3")
    root = math.sqrt(gamma)
    return root / g1 * math.asinh(vr / abs(u10 * (1.0 / root - root)))


def difference_b2(t, g1, di, h1):
    """Case B2 (gamma = 1, dV(0) = 0): dV(t) = -dI/H1 (e^(G1 t) - 1)."""
    # Thesis 3.1.2, eq. 3.42 with the current sign of eq. 3.22
    t = _not_negative("t", t)
    g1 = _positive("g1", g1)
    shift = _number("di", di) / _positive("h1", h1)
    return -shift * _growth_less_one(g1 * t)


def time_b2(vr, g1, di, h1):
    """Case B2: time for |dV| to reach vr, ln(1 + vr H1 / |dI|) / G1.

    dV reaches -vr when dI > 0 (more current drawn from node 1) and +vr when dI < 0.
    """
    # Thesis 3.1.2, eq. 3.43 with the current sign of eq. 3.22
    vr = _positive("vr", vr)
    g1 = _positive("g1", g1)
    di = _nonzero("di", di, "case B2")
    h1 = _positive("h1", h1)
    return math.log1p(vr * h1 / abs(di)) / g1


def difference_b3(t, dv0, g1):
    """Case B3 (gamma = 1, dI = 0): dV(t) = dV(0) e^(G1 t)."""
    # Thesis 3.1.2, eq. 3.44
    return difference_a2(t, dv0, g1)


def time_b3(vr, dv0, g1):
    """Case B3: time for |dV| to reach vr, ln(vr / |dV(0)|) / G1."""
    # Thesis 3.1.2, eq. 3.45
    return _logarithmic_time(vr, dv0, g1, "case B3")


def _common_mode(v10, h2, current, h1):
    # Form U1(0) from V1(0)
    return _number("v10", v10) - _number("h2", h2) + _current_shift(current, h1, "current")


def difference_b4(t, g1, gamma, v10, h2, current=0.0, h1=None):
    """Case B4 (dI = 0, dV(0) = 0): growth from unequal capacitances.

    current is the common current I1 = I2 drawn from each node; h1 is required
    when it is not zero.
    """
    # Thesis 3.1.2, eq. 3.46
    u10 = _common_mode(v10, h2, current, h1)
    return difference_a3(t, g1, gamma, u10)


def time_b4(vr, g1, gamma, v10, h2, current=0.0, h1=None):
    """Case B4: time for |dV| to reach vr.

    dV reaches +vr when U1(0) (1/sqrt(gamma) - sqrt(gamma)) > 0 and -vr otherwise.
    """
    # Thesis 3.1.2, eq. 3.47
    vr = _positive("vr", vr)
    g1 = _positive("g1", g1)
    gamma = _not_one(gamma, "case B4")
    u10 = _common_mode(v10, h2, current, h1)
    if u10 == 0.0:
        raise ModelError("v10 - h2 + current/h1 must not be zero in case B4")
    root = math.sqrt(gamma)
    return root / g1 * math.asinh(vr / abs(u10 * (1.0 / root - root)))


def difference_b5(t, dv0, g1, di, h1):
    """Case B5 (gamma = 1): dV(t) = (dV(0) - dI/H1) e^(G1 t) + dI/H1."""
    # Thesis 3.1.2, eq. 3.48 with the current sign of eq. 3.22
    t = _not_negative("t", t)
    dv0 = _number("dv0", dv0)
    g1 = _positive("g1", g1)
    shift = _number("di", di) / _positive("h1", h1)
    return (dv0 - shift) * _growth(g1 * t) + shift


def balancing_current(dv0, g1, h1, balance_time):
    """Case B5: the dI that brings dV back to zero at balance_time.

    A positive dV(0) takes a positive dI, more current drawn from node 1.
    """
    # Thesis 3.1.2, eq. 3.49; its printed sign already matches eq. 3.22
    dv0 = _number("dv0", dv0)
    g1 = _positive("g1", g1)
    h1 = _positive("h1", h1)
    balance_time = _positive("balance_time", balance_time)
    return -dv0 * h1 / math.expm1(-g1 * balance_time)


def equivalent_difference(di, h1, g1, t):
    """The dV(0) that gives the same dV(t) as the current dI in case B5.

    dV(t) with dV(0) and dI equals (dV(0) + this) e^(G1 t); it is
    -dI/H1 (1 - e^(-G1 t)), the negative of the dV(0) that dI balances.
    """
    # Thesis 3.2.1, eq. 3.68 with the current sign of eq. 3.22
    shift = _number("di", di) / _positive("h1", h1)
    g1 = _positive("g1", g1)
    t = _not_negative("t", t)
    return shift * math.expm1(-g1 * t)


def _bisect(outside, low, high):
    # Halve toward low until a midpoint falls inside, so that the bracket is no wider than its lower end
    for _ in range(HALVINGS):
        middle = low + (high - low) / 2.0
        if not outside(middle):
            low = middle
            break
        high = middle

    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if outside(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def threshold_time(vr, dv0, g1, gamma=1.0, u10=0.0, di=0.0, h1=None):
    """First t >= 0 at which |difference(t)| reaches vr, found numerically.

    Takes the arguments of difference(); refuses |dv0| >= vr and a difference
    that never reaches vr.
    """
    # Thesis 3.2.1, t_r = f(dV(0), dI, gamma), eq. 3.40 inverted numerically
    vr = _positive("vr", vr)
    dv0 = _below_threshold(dv0, vr)
    terms = _terms(dv0, g1, gamma, u10, di, h1)
    _, even, odd, rate = terms

    def outside(t):
        return abs(_evaluate(terms, t)) >= vr

    # Split at the one extremum of dV
    # dV = offset + rising e^(rate t) + falling e^(-rate t) turns where the two exponentials balance.
    limit = RATE_TIME_LIMIT / rate
    rising = (even + odd) / 2.0
    falling = (even - odd) / 2.0
    start = 0.0
    if rising != 0.0 and falling / rising > 1.0:
        turn = min(math.log(falling / rising) / (2.0 * rate), limit)
        if outside(turn):
            return _bisect(outside, 0.0, turn)
        start = turn

    # Double the span past the last turn
    low = start
    span = 1.0 / rate
    for _ in range(DOUBLINGS):
        high = min(start + span, limit)
        if outside(high):
            return _bisect(outside, low, high)
        if high >= limit:
            break
        low = high
        span *= 2.0
    raise ModelError(f"the difference never reaches vr = {vr:g}: dv0, gamma, u10 and di give no growth past it")


def _spread_terms(sigma0, g):
    sigma0 = _not_negative("sigma0", sigma0)
    g = _not_negative("g", g)
    if sigma0 == 0.0 and g == 0.0:
        raise ModelError("sigma0 and g are both zero: no spread to decide on")
    return sigma0, g


def difference_spread(t, sigma0, g1, g=0.0):
    """Standard deviation of dV(t) from the precharge spread and the noise.

    sigma0 is the standard deviation of dV(0); g weights the white noise of the
    Langevin equation, in V.
    """
    # Thesis 3.2.1, eq. 3.54 and 3.2.2, eq. 3.90, added as independent variances
    t = _not_negative("t", t)
    sigma0, g = _spread_terms(sigma0, g)
    g1 = _positive("g1", g1)
    growth = _growth(2.0 * g1 * t)
    return math.sqrt(sigma0 ** 2 * growth + g ** 2 / 2.0 * math.expm1(2.0 * g1 * t))


def decision_probabilities(vr, mean0, sigma0, g1, t, di=0.0, h1=None, g=0.0):
    """Probabilities (p_one, p_zero, p_meta) of dV(t) > vr, dV(t) < -vr and between.

    dV(0) is normal with mean mean0 and standard deviation sigma0; di = I1 - I2
    drawn from the nodes; g adds the white noise of section 3.2.2.
    """
    # Thesis 3.2.1, eqs. 3.65 to 3.67 and 3.69 to 3.71; 3.2.2, eqs. 3.96 to 3.98
    vr = _positive("vr", vr)
    mean0 = _number("mean0", mean0)
    sigma0, g = _spread_terms(sigma0, g)
    g1 = _positive("g1", g1)
    t = _not_negative("t", t)
    shift = _current_shift(di, h1)

    # Scale the bounds back to t = 0
    # Dividing by e^(G1 t) keeps a long t from overflowing.
    decay = math.exp(-g1 * t)
    spread = math.sqrt(sigma0 ** 2 - g ** 2 / 2.0 * math.expm1(-2.0 * g1 * t))
    if spread == 0.0:
        raise ModelError("sigma0 is zero and g gives no spread at t = 0: the decision is undecidable")
    centre = mean0 + shift * math.expm1(-g1 * t)
    upper = (vr * decay - centre) / spread
    lower = (-vr * decay - centre) / spread

    p_one = _phi(-upper)
    p_zero = _phi(lower)
    p_meta = 0.5 * (math.erf(upper / math.sqrt(2.0)) - math.erf(lower / math.sqrt(2.0)))
    return p_one, p_zero, p_meta


def metastable_probability_symmetric(vr, sigma0, g1, t):
    """Probability that |dV(t)| stays below vr for a zero-mean dV(0), no current or noise."""
    # Thesis 3.2.1, eq. 3.61: 2 Phi0(vr e^(-G1 t) / sigma0)
    vr = _positive("vr", vr)
    sigma0 = _positive("sigma0", sigma0)
    g1 = _positive("g1", g1)
    t = _not_negative("t", t)
    return math.erf(vr * math.exp(-g1 * t) / (sigma0 * math.sqrt(2.0)))
