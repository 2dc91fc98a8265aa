"""Coupled-inverter hand model tests"""

import math

import pytest

from maglatchlib.model import (
    ModelError,
    balancing_current,
    decision_probabilities,
    difference,
    difference_a2,
    difference_a3,
    difference_b2,
    difference_b3,
    difference_b4,
    difference_b5,
    difference_spread,
    equivalent_difference,
    gain,
    metastable_probability_symmetric,
    threshold_time,
    time_a2,
    time_a3,
    time_b2,
    time_b3,
    time_b4,
    transconductance,
    trip_voltage,
)

# Use the thesis's typical values: beta = 1e-4 A/V^2, VDD = 5 V, Vt = 1 V, C1 = 100 fF
BETA = 1e-4
VDD = 5.0
VT = 1.0
C1 = 100e-15
G1 = 3e9
H1 = 3e-4


def close(value, expected, relative=1e-9):
    return value == pytest.approx(expected, rel=relative, abs=0.0)


def phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def phi0(x):
    return 0.5 * math.erf(x / math.sqrt(2.0))


# Section 3.1.1 and the substitutions of 3.1.2

def test_gain_and_transconductance_of_the_typical_pair():
    print("G1 = 3e9 /s and H1 = 3e-4 A/V for the thesis's typical values")
    # G1 = 1e-4 A/V^2 * (5 - 1 - 1) V / 100 fF = 3e9 /s
    assert close(gain(BETA, C1, VDD, VT, VT), 3e9)
    # H1 = 1e-4 A/V^2 * 3 V = 3e-4 A/V
    assert close(transconductance(BETA, VDD, VT, VT), 3e-4)


@pytest.mark.parametrize("vtn, vtp", [(0.9, 1.2), (1.2, 0.9), (0.9, -1.2)])
def test_gain_takes_the_overdrive_of_both_thresholds(vtn, vtp):
    print(f"G1 and H1 with vtn = {vtn}, vtp = {vtp}")
    # G1 = 1e-4 * (5 - 0.9 - 1.2) / 100e-15 = 1e-4 * 2.9 / 1e-13 = 2.9e9 /s, in either order and with vtp given negative
    assert close(gain(BETA, C1, VDD, vtn, vtp), 2.9e9)
    # H1 = 1e-4 * 2.9 = 2.9e-4 A/V
    assert close(transconductance(BETA, VDD, vtn, vtp), 2.9e-4)


@pytest.mark.parametrize("vtn, vtp, expected", [(0.9, 1.2, 2.35), (1.2, 0.9, 2.65), (1.0, -1.0, 2.5)])
def test_trip_voltage_follows_eq_3_24(vtn, vtp, expected):
    print(f"H2 with vtn = {vtn}, vtp = {vtp}: expecting {expected} V")
    # H2 = (5 - 1.2 + 0.9) / 2 = 2.35 V; swapped: (5 - 0.9 + 1.2) / 2 = 2.65 V; equal thresholds give VDD/2
    assert close(trip_voltage(VDD, vtn, vtp), expected)

    # Eq. 3.24's fraction: (25 + 1.44 - 0.81 - 12) / (2 * 2.9) = 13.63 / 5.8 = 2.35 V; eq. 3.31's -|Vtp|^2 gives 10.75 / 5.8 = 1.853 V
    magnitude = abs(vtp)
    overdrive = VDD - vtn - magnitude
    fraction_3_24 = (VDD ** 2 + magnitude ** 2 - vtn ** 2 - 2 * VDD * magnitude) / (2 * overdrive)
    fraction_3_31 = (VDD ** 2 - magnitude ** 2 - vtn ** 2 - 2 * VDD * magnitude) / (2 * overdrive)
    assert close(trip_voltage(VDD, vtn, vtp), fraction_3_24)
    assert not close(trip_voltage(VDD, vtn, vtp), fraction_3_31, 1e-3)


# Hand values of section 3.1

def test_difference_hand_value():
    print("eq. 3.40: gamma = 4, dv0 = 1 mV, u10 = 2 mV, dI/H1 = 0.5 mV at G1 t / 2 = 1")
    # k = G1 / sqrt(4) = 1.5e9 /s, t = 1 / k = 0.6667 ns; cosh 1 = 1.5430806, sinh 1 = 1.1752012
    # dV = 0.5 mV + (1 - 0.5) mV (1.5430806 + 2 * 1.1752012) + 2 mV (0.5 - 2) 1.1752012
    #    = 0.5 mV + 1.9467415 mV - 3.5256036 mV = -1.0788621 mV
    value = difference(1 / 1.5e9, 1e-3, G1, gamma=4.0, u10=2e-3, di=0.15e-6, h1=H1)
    assert close(value, -1.078862069879981e-3)


def test_difference_a2_and_time_a2_hand_values():
    print("eqs. 3.18 and 3.19: dv0 = 1 mV, G1 = 3e9 /s")
    # dV(1 ns) = 1 mV * e^3 = 20.0855 mV
    assert close(difference_a2(1e-9, 1e-3, G1), 20.08553692318767e-3)
    # t_r = ln(1 V / 1 mV) / 3e9 = 6.907755 / 3e9 = 2.3026 ns
    assert close(time_a2(1.0, 1e-3, G1), 2.3025850929940454e-9)


def test_difference_a3_and_time_a3_hand_values():
    print("eqs. 3.20 and 3.21: gamma = 0.81, V1(0) - VDD/2 = 1.5 V")
    # 1/0.9 - 0.9 = 0.2111111; t = 0.9 / 3e9 = 0.3 ns gives sinh 1 = 1.1752012
    # dV = 1.5 * 0.2111111 * 1.1752012 = 0.3721470 V; the printed (1 - 0.9)/0.9 would give 0.1959 V
    assert close(difference_a3(0.3e-9, G1, 0.81, 1.5), 0.3721470446538705)
    # t_r = 0.9 / 3e9 * arsinh(1 / (1.5 * 0.2111111)) = 0.3 ns * arsinh(3.1578947) = 0.3 ns * 1.8672288 = 0.56017 ns
    assert close(time_a3(1.0, G1, 0.81, 1.5), 5.601686360346933e-10)


def test_difference_b2_and_time_b2_hand_values():
    print("eqs. 3.42 and 3.43: dI = 0.3 uA drawn from node 1, H1 = 3e-4 A/V")
    # dV(1 ns) = -(0.3e-6 / 3e-4) (e^3 - 1) = -1 mV * 19.0855 = -19.0855 mV
    assert close(difference_b2(1e-9, G1, 0.3e-6, H1), -19.08553692318767e-3)
    # t_r = ln(1 + 1 V * 3e-4 / 0.3e-6) / 3e9 = ln(1001) / 3e9 = 2.30292 ns
    assert close(time_b2(1.0, G1, 0.3e-6, H1), 2.30291825977174e-9)


def test_difference_b3_and_time_b3_hand_values():
    print("eqs. 3.44 and 3.45: dv0 = -0.5 mV, vr = 0.1 V")
    # dV(2 ns) = -0.5 mV * e^6 = -0.5 mV * 403.4288 = -0.2017144 V
    assert close(difference_b3(2e-9, -0.5e-3, G1), -0.20171439674636757)
    # t_r = ln(0.1 / 0.5e-3) / 3e9 = ln(200) / 3e9 = 5.298317 / 3e9 = 1.76611 ns
    assert close(time_b3(0.1, -0.5e-3, G1), 1.7661057888493455e-9)


def test_difference_b4_and_time_b4_hand_values():
    print("eqs. 3.46 and 3.47: gamma = 1.21, V1(0) = 3 V, H2 = 2.5 V, I = 0.3 uA")
    # U1(0) = 3 - 2.5 + 0.3e-6 / 3e-4 = 0.501 V; 1/1.1 - 1.1 = -0.1909091; t = 1.1 / 3e9 gives sinh 1 = 1.1752012
    # dV = 0.501 * (-0.1909091) * 1.1752012 = -0.1124027 V
    assert close(difference_b4(1.1 / 3e9, G1, 1.21, 3.0, 2.5, 0.3e-6, H1), -0.1124026523484222)
    # t_r = 1.1 / 3e9 * arsinh(1 / (0.501 * 0.1909091)) = 0.36667 ns * arsinh(10.45528) = 0.36667 ns * 3.0425335 = 1.11560 ns
    assert close(time_b4(1.0, G1, 1.21, 3.0, 2.5, 0.3e-6, H1), 1.1155956143791705e-9)


def test_difference_b5_hand_value():
    print("eq. 3.48: dv0 = 1 mV, dI/H1 = 0.5 mV at 1 ns")
    # dV = (1 - 0.5) mV * e^3 + 0.5 mV = 10.0428 + 0.5 = 10.5428 mV; the printed sign gives 1.5 mV e^3 - 0.5 mV = 29.63 mV
    assert close(difference_b5(1e-9, 1e-3, G1, 0.15e-6, H1), 10.542768461593835e-3)


@pytest.mark.parametrize("dv0", [1e-3, -2e-3])
def test_balancing_current_hand_value_and_balance(dv0):
    print(f"eq. 3.49: the dI that zeroes dV at 1 ns from dv0 = {dv0}")
    # dI = 1 mV * 3e-4 / (1 - e^-3) = 3e-7 / 0.9502129 = 0.315719 uA; -2 mV gives -0.631437 uA
    expected = {1e-3: 3.1571870894737675e-07, -2e-3: -6.314374178947535e-07}[dv0]
    current = balancing_current(dv0, G1, H1, 1e-9)
    assert close(current, expected)
    assert abs(difference_b5(1e-9, dv0, G1, current, H1)) < 1e-12 * abs(dv0) * math.exp(3)


@pytest.mark.parametrize("di", [0.3e-6, -0.3e-6])
def test_equivalent_difference_hand_value_and_effect(di):
    print(f"eq. 3.68: dV(0) equivalent to dI = {di} over 1 ns")
    # dV(0) = -(0.3e-6 / 3e-4) (1 - e^-3) = -1 mV * 0.9502129 = -0.950213 mV
    shift = equivalent_difference(di, H1, G1, 1e-9)
    assert close(shift, -math.copysign(0.9502129316321361e-3, di))

    # Give the same dV at 1 ns as the current
    assert close(difference_b5(1e-9, 0.4e-3, G1, di, H1), difference_b3(1e-9, 0.4e-3 + shift, G1))

    # Mirror the dV(0) that the current of eq. 3.49 balances
    assert close(equivalent_difference(balancing_current(0.4e-3, G1, H1, 1e-9), H1, G1, 1e-9), -0.4e-3)


# Hand values of section 3.2

def test_difference_spread_hand_values():
    print("eqs. 3.54 and 3.90: sigma0 = 200 uV, g = 0 and 100 uV at 1 ns")
    # sigma = 200 uV * e^3 = 4.01711 mV
    assert close(difference_spread(1e-9, 200e-6, G1), 4.017107384637533e-3)
    # sigma^2 = (200 uV)^2 e^6 + (100 uV)^2 / 2 (e^6 - 1) = 1.6137152e-5 + 2.012144e-6 = 1.8149296e-5 V^2, sigma = 4.26020 mV
    assert close(difference_spread(1e-9, 200e-6, G1, g=100e-6), 4.260199022014474e-3)


def test_metastable_probability_symmetric_hand_value():
    print("eq. 3.61: vr = 1 V, sigma0 = 200 uV, t = 2.5 ns")
    # vr e^-7.5 / sigma0 = 553.084 uV / 200 uV = 2.765422; 2 Phi0(2.765422) = erf(2.765422 / sqrt 2) = 0.9943151
    assert close(metastable_probability_symmetric(1.0, 200e-6, G1, 2.5e-9), 0.9943150775099009)


def test_decision_probabilities_hand_values():
    print("eqs. 3.65 to 3.67: vr = 1 V, mean0 = 100 uV, sigma0 = 200 uV, t = 3.5 ns")
    # vr e^-10.5 = 27.5364 uV; p1 = 1 - Phi((27.5364 - 100) / 200) = 1 - Phi(-0.3623178) = 0.6414427
    # p0 = Phi((-27.5364 - 100) / 200) = Phi(-0.6376822) = 0.2618403
    p_one, p_zero, p_meta = decision_probabilities(1.0, 100e-6, 200e-6, G1, 3.5e-9)
    assert close(p_one, 0.6414427035091175)
    assert close(p_zero, 0.2618402722063691)
    assert close(p_meta, 1 - 0.6414427035091175 - 0.2618402722063691)


def test_decision_probabilities_with_current_hand_values():
    print("eqs. 3.69 to 3.71: dI/H1 = 100 uV drawn from node 1 favours a zero")
    # p1 = 1 - Phi((100 uV + (1 V - 100 uV) e^-10.5) / 200 uV) = 1 - Phi(0.6376685) = 0.2618448
    # p0 = Phi((100 uV - (100 uV + 1 V) e^-10.5) / 200 uV) = Phi(0.3623040) = 0.6414376
    p_one, p_zero, p_meta = decision_probabilities(1.0, 0.0, 200e-6, G1, 3.5e-9, di=0.03e-6, h1=H1)
    assert close(p_one, 0.26184475438804955)
    assert close(p_zero, 0.6414375597186062)
    assert close(p_meta, 0.09671768589334429, 1e-8)


# General forms reduce to their special cases

@pytest.mark.parametrize("t", [0.0, 0.4e-9, 2e-9])
def test_difference_reduces_to_each_case(t):
    print(f"difference() against cases A2, A3, B2, B3, B4, B5 at t = {t}")
    assert close(difference(t, 1.3e-3, G1, u10=0.7), difference_a2(t, 1.3e-3, G1))
    assert close(difference(t, -1.3e-3, G1), difference_b3(t, -1.3e-3, G1))
    for gamma in (0.8, 1.25):
        assert close(difference(t, 0.0, G1, gamma, u10=0.2), difference_a3(t, G1, gamma, 0.2), 1e-12)
        # U1(0) = 2.7 - 2.5 + 0.3e-6 / 3e-4 = 0.201 V with I1 = I2 = 0.3 uA
        assert close(difference(t, 0.0, G1, gamma, u10=0.201), difference_b4(t, G1, gamma, 2.7, 2.5, 0.3e-6, H1), 1e-12)
    assert close(difference(t, 0.0, G1, u10=0.3, di=0.2e-6, h1=H1), difference_b2(t, G1, 0.2e-6, H1))
    assert close(difference(t, -0.6e-3, G1, di=0.2e-6, h1=H1), difference_b5(t, -0.6e-3, G1, 0.2e-6, H1))


def test_difference_at_zero_time_is_the_initial_difference():
    print("difference(0) = dv0 for gamma, u10 and dI all set")
    assert difference(0.0, 0.37e-3, G1, 0.7, u10=0.4, di=-0.2e-6, h1=H1) == pytest.approx(0.37e-3, rel=1e-12)
    assert difference_a3(0.0, G1, 0.7, 0.4) == 0.0
    assert difference_b2(0.0, G1, 0.2e-6, H1) == 0.0


@pytest.mark.parametrize("case, general, special", [
    ("A2", lambda: threshold_time(0.8, 2e-3, G1), lambda: time_a2(0.8, 2e-3, G1)),
    ("B3", lambda: threshold_time(0.8, -2e-3, G1), lambda: time_b3(0.8, -2e-3, G1)),
    ("A3", lambda: threshold_time(0.8, 0.0, G1, 1.3, u10=0.2), lambda: time_a3(0.8, G1, 1.3, 0.2)),
    ("B4", lambda: threshold_time(0.8, 0.0, G1, 0.7, u10=0.201), lambda: time_b4(0.8, G1, 0.7, 2.7, 2.5, 0.3e-6, H1)),
    ("B2", lambda: threshold_time(0.8, 0.0, G1, di=-0.2e-6, h1=H1), lambda: time_b2(0.8, G1, -0.2e-6, H1)),
])
def test_threshold_time_reduces_to_each_case(case, general, special):
    print(f"threshold_time() against case {case}")
    assert close(general(), special(), 1e-11)


def test_symmetric_probabilities_match_eqs_3_61_and_3_62():
    print("mean0 = 0, no current, no noise: p_meta per eq. 3.61, p1 = p0 per eq. 3.62")
    for t in (1.5e-9, 2.5e-9, 3.5e-9):
        p_one, p_zero, p_meta = decision_probabilities(1.0, 0.0, 200e-6, G1, t)
        x = 1.0 * math.exp(-G1 * t) / 200e-6
        assert close(p_meta, metastable_probability_symmetric(1.0, 200e-6, G1, t), 1e-12)
        assert close(p_one, 0.5 - phi0(x), 1e-9)
        assert close(p_zero, 0.5 - phi0(x), 1e-9)


@pytest.mark.parametrize("sigma0", [0.0, 1e-12])
@pytest.mark.parametrize("dv0, di", [(80e-6, 9e-9), (-80e-6, 9e-9), (80e-6, -9e-9)])
def test_noise_probabilities_match_eqs_3_96_to_3_98(sigma0, dv0, di):
    print(f"g = 100 uV, sigma0 = {sigma0}, dv0 = {dv0}, dI = {di}: eqs. 3.96 to 3.98 with dI drawn from node 1")
    vr, g, t = 2e-3, 100e-6, 1e-9
    shift = di / H1
    growth = math.exp(G1 * t)
    spread = math.sqrt(g ** 2 / 2 * (math.exp(2 * G1 * t) - 1))
    p_one_3_96 = 0.5 - phi0((vr - (dv0 - shift) * growth - shift) / spread)
    p_zero_3_97 = 0.5 + phi0((-vr - (dv0 - shift) * growth - shift) / spread)
    p_meta_3_98 = 1 - p_one_3_96 - p_zero_3_97

    p_one, p_zero, p_meta = decision_probabilities(vr, dv0, sigma0, G1, t, di=di, h1=H1, g=g)
    assert close(p_one, p_one_3_96)
    assert close(p_zero, p_zero_3_97)
    assert close(p_meta, p_meta_3_98, 1e-8)


def test_probabilities_with_current_match_eqs_3_69_to_3_71():
    print("eqs. 3.69 to 3.71 with dI drawn from node 1, and a nonzero mean0 moved the same way")
    vr, sigma0, t = 1.0, 200e-6, 3e-9
    decay = math.exp(-G1 * t)
    for di, mean0 in [(0.02e-6, 0.0), (-0.02e-6, 0.0), (0.02e-6, 30e-6), (-0.02e-6, -50e-6)]:
        shift = di / H1
        p_one_3_69 = 1 - phi((shift + (vr - shift) * decay - mean0) / sigma0)
        p_zero_3_70 = phi((shift - (vr + shift) * decay - mean0) / sigma0)
        p_one, p_zero, p_meta = decision_probabilities(vr, mean0, sigma0, G1, t, di=di, h1=H1)
        assert close(p_one, p_one_3_69)
        assert close(p_zero, p_zero_3_70)
        assert close(p_meta, 1 - p_one_3_69 - p_zero_3_70, 1e-8)


def test_current_acts_as_its_equivalent_difference():
    print("decision_probabilities() with dI equals mean0 moved by eq. 3.68")
    t = 2.8e-9
    with_current = decision_probabilities(1.0, 40e-6, 200e-6, G1, t, di=0.02e-6, h1=H1, g=50e-6)
    moved = decision_probabilities(1.0, 40e-6 + equivalent_difference(0.02e-6, H1, G1, t), 200e-6, G1, t, g=50e-6)
    for value, expected in zip(with_current, moved):
        assert close(value, expected, 1e-12)


# Each time function inverts its difference

@pytest.mark.parametrize("dv0", [0.4e-3, -0.4e-3])
def test_time_a2_and_b3_invert_their_difference(dv0):
    print(f"cases A2 and B3 with dv0 = {dv0}")
    for time, difference_case in ((time_a2, difference_a2), (time_b3, difference_b3)):
        t_r = time(0.5, dv0, G1)
        value = difference_case(t_r, dv0, G1)
        assert close(value, math.copysign(0.5, dv0))


@pytest.mark.parametrize("gamma", [0.9, 1.1])
@pytest.mark.parametrize("u10", [1.5, -1.5])
def test_time_a3_inverts_and_picks_the_sign(gamma, u10):
    # 1/sqrt(gamma) - sqrt(gamma) is positive below gamma = 1, so dV takes the sign of u10 there
    expected = 1.0 if (u10 > 0) == (gamma < 1) else -1.0
    print(f"case A3 with gamma = {gamma}, u10 = {u10}: dV reaches {expected:+} V")
    t_r = time_a3(1.0, G1, gamma, u10)
    assert close(difference_a3(t_r, G1, gamma, u10), expected)


@pytest.mark.parametrize("di", [0.3e-6, -0.3e-6])
def test_time_b2_inverts_and_picks_the_sign(di):
    print(f"case B2 with dI = {di}: dV reaches {-math.copysign(1, di):+} V")
    t_r = time_b2(1.0, G1, di, H1)
    assert close(difference_b2(t_r, G1, di, H1), -math.copysign(1.0, di))


@pytest.mark.parametrize("gamma", [0.81, 1.21])
@pytest.mark.parametrize("current", [0.3e-6, -0.3e-6])
def test_time_b4_inverts_and_picks_the_sign(gamma, current):
    # U1(0) = 2.6 - 2.5 + I / 3e-4 > 0, so dV rises for gamma < 1 and falls for gamma > 1
    expected = 1.0 if gamma < 1 else -1.0
    print(f"case B4 with gamma = {gamma}, I = {current}: dV reaches {expected:+} V")
    t_r = time_b4(1.0, G1, gamma, 2.6, 2.5, current, H1)
    assert close(difference_b4(t_r, G1, gamma, 2.6, 2.5, current, H1), expected)


@pytest.mark.parametrize("gamma", [0.8, 1.25])
@pytest.mark.parametrize("dv0", [1e-3, -1e-3])
@pytest.mark.parametrize("di", [0.15e-6, -0.15e-6])
def test_threshold_time_inverts_difference(gamma, dv0, di):
    print(f"threshold_time() with gamma = {gamma}, dv0 = {dv0}, dI = {di}")
    arguments = dict(gamma=gamma, u10=2e-3, di=di, h1=H1)
    t_r = threshold_time(0.5, dv0, G1, **arguments)
    assert abs(difference(t_r, dv0, G1, **arguments)) == pytest.approx(0.5, rel=1e-9)

    # Check it is the first crossing
    for fraction in (0.25, 0.5, 0.75, 0.99):
        assert abs(difference(fraction * t_r, dv0, G1, **arguments)) < 0.5


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_threshold_time_takes_the_first_of_two_crossings(sign):
    print(f"threshold_time() where dV passes {sign * 1e-3:+} V, turns, then passes {-sign * 1e-3:+} V")
    # gamma = 4, k = 1.5e9 /s; dV = 2.6 mV - 0.2 mV x - 3 mV / x with x = e^(k t), all signs flipped for sign = -1
    # dV = +1 mV at x^2 - 8 x + 15 = 0, x = 3 or 5, so t_r = ln(3) / 1.5e9 = 0.732408 ns; dV = -1 mV only at x = 19.2
    # dv0 = 2.6 - 0.2 - 3 = -0.6 mV; u10 = (2 (-3.2 mV) - 2.8 mV) / 1.5 = -6.1333 mV; dI = 2.6 mV * 3e-4 = 0.78 uA
    arguments = dict(gamma=4.0, u10=sign * -9.2e-3 / 1.5, di=sign * 0.78e-6, h1=H1)
    t_r = threshold_time(1e-3, sign * -0.6e-3, G1, **arguments)
    assert close(t_r, math.log(3) / 1.5e9, 1e-8)
    assert close(difference(t_r, sign * -0.6e-3, G1, **arguments), sign * 1e-3, 1e-8)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_threshold_time_after_a_turn_that_stays_inside(sign):
    print(f"threshold_time() where dV turns short of {sign * 1e-3:+} V and falls to {-sign * 1e-3:+} V")
    # dV = 2.5 mV - 0.2 mV x - 3 mV / x peaks at 2.5 - 2 sqrt(0.6) = 0.951 mV
    # dV = -1 mV at x^2 - 17.5 x + 15 = 0, x = 16.596, t_r = ln(16.596) / 1.5e9 = 1.87277 ns
    arguments = dict(gamma=4.0, u10=sign * -9.2e-3 / 1.5, di=sign * 0.75e-6, h1=H1)
    t_r = threshold_time(1e-3, sign * -0.7e-3, G1, **arguments)
    x = (17.5 + math.sqrt(17.5 ** 2 - 60)) / 2
    assert close(t_r, math.log(x) / 1.5e9, 1e-8)
    assert close(difference(t_r, sign * -0.7e-3, G1, **arguments), -sign * 1e-3, 1e-8)


def test_threshold_time_just_inside_the_threshold():
    print("threshold_time() and time_a2() with |dv0| just below vr")
    dv0 = 1.0 - 1e-9
    t_r = threshold_time(1.0, dv0, G1)
    assert close(t_r, -math.log(dv0) / G1, 1e-6)
    assert close(time_a2(1.0, -dv0, G1), -math.log(dv0) / G1, 1e-12)


@pytest.mark.parametrize("arguments", [
    dict(dv0=0.0),
    dict(dv0=2.0 ** -10, di=2.0 ** -22, h1=2.0 ** -12),
    dict(dv0=1e-3, gamma=4.0, u10=2e-3),
], ids=["all_zero", "balanced", "decaying"])
def test_threshold_time_refuses_a_difference_that_never_reaches_vr(arguments):
    print(f"threshold_time() with {arguments}: no crossing")
    # Keep dI/H1 = dv0 exact in binary, so that the balance holds
    # gamma = 4, u10 = 2 dv0: the e^(k t) term is 3 dv0 - 1.5 * 2 dv0 = 0, dV = dv0 e^(-k t)
    with pytest.raises(ModelError, match="never reaches vr"):
        threshold_time(0.5, g1=G1, **arguments)


# Independent check of the signs

def integrate(v1, v2, current1, current2, c2, vtn, vtp, stop, steps):
    # Step eqs. 3.24 and 3.25 with RK4, currents drawn from the nodes
    overdrive = VDD - vtn - vtp
    trip = (VDD ** 2 + vtp ** 2 - vtn ** 2 - 2 * VDD * vtp) / (2 * overdrive)

    def rates(v1, v2):
        return (-BETA * overdrive / C1 * (v2 - trip + current1 / (BETA * overdrive)),
                -BETA * overdrive / c2 * (v1 - trip + current2 / (BETA * overdrive)))

    step = stop / steps
    for _ in range(steps):
        k1 = rates(v1, v2)
        k2 = rates(v1 + step / 2 * k1[0], v2 + step / 2 * k1[1])
        k3 = rates(v1 + step / 2 * k2[0], v2 + step / 2 * k2[1])
        k4 = rates(v1 + step * k3[0], v2 + step * k3[1])
        v1 += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v2 += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return v1 - v2


def test_difference_matches_the_integrated_equations():
    print("RK4 of eqs. 3.24 and 3.25: gamma = 1.2, dv0 = 1 mV, I1 = 0.3 uA, I2 = 0")
    vtn, vtp, c2, stop = 0.9, 1.1, 120e-15, 1e-9
    v1, v2, current1, current2 = 2.41, 2.409, 0.3e-6, 0.0
    g1 = gain(BETA, C1, VDD, vtn, vtp)
    h1 = transconductance(BETA, VDD, vtn, vtp)
    u10 = v1 - trip_voltage(VDD, vtn, vtp) + current2 / h1

    with_current = integrate(v1, v2, current1, current2, c2, vtn, vtp, stop, 1000)
    without_current = integrate(v1, v2, 0.0, 0.0, c2, vtn, vtp, stop, 1000)
    print(f"  dV(1 ns) = {with_current * 1e3:.4f} mV with I1, {without_current * 1e3:.4f} mV without")
    assert close(difference(stop, v1 - v2, g1, c2 / C1, u10, current1 - current2, h1), with_current, 1e-6)
    assert close(difference(stop, v1 - v2, g1, c2 / C1, u10), without_current, 1e-6)

    # Pull dV negative with current from node 1
    assert without_current > 0.0
    assert with_current < 0.0


def test_current_from_node_one_alone_drives_the_difference_negative():
    print("RK4 of eqs. 3.24 and 3.25 from the trip point, I1 = 0.3 uA only")
    trip = trip_voltage(VDD, 0.9, 1.1)
    value = integrate(trip, trip, 0.3e-6, 0.0, 120e-15, 0.9, 1.1, 1e-9, 1000)
    assert value < 0.0
    assert close(difference(1e-9, 0.0, G1, 1.2, 0.0, 0.3e-6, H1), value, 1e-6)


# Unequal values in both orders

@pytest.mark.parametrize("mean0", [60e-6, 150e-6])
def test_opposite_means_swap_one_and_zero(mean0):
    print(f"decision_probabilities() with mean0 = +/-{mean0}")
    plus = decision_probabilities(1.0, mean0, 200e-6, G1, 3e-9, g=30e-6)
    minus = decision_probabilities(1.0, -mean0, 200e-6, G1, 3e-9, g=30e-6)
    assert plus[0] > plus[1]
    assert close(plus[0], minus[1], 1e-12)
    assert close(plus[1], minus[0], 1e-12)
    assert close(plus[2], minus[2], 1e-12)


def test_opposite_currents_swap_one_and_zero():
    print("decision_probabilities() with dI = +/-0.02 uA")
    plus = decision_probabilities(1.0, 0.0, 200e-6, G1, 3e-9, di=0.02e-6, h1=H1)
    minus = decision_probabilities(1.0, 0.0, 200e-6, G1, 3e-9, di=-0.02e-6, h1=H1)
    assert plus[1] > plus[0]
    assert close(plus[0], minus[1], 1e-12)
    assert close(plus[1], minus[0], 1e-12)


def test_probabilities_sum_to_one_far_in_the_tails():
    print("decision_probabilities() at t = 0 and t = 1 us")
    for t in (0.0, 1e-6):
        p_one, p_zero, p_meta = decision_probabilities(1.0, 20e-6, 200e-6, G1, t, g=10e-6)
        assert p_one + p_zero + p_meta == pytest.approx(1.0, abs=1e-15)
    assert decision_probabilities(1.0, 20e-6, 200e-6, G1, 0.0)[2] == pytest.approx(1.0, abs=1e-15)


# Refused inputs

REFUSALS = [
    ("capacitance_negative", lambda: gain(BETA, -1e-15, VDD, VT, VT), "capacitance"),
    ("capacitance_zero", lambda: gain(BETA, 0.0, VDD, VT, VT), "capacitance"),
    ("beta_zero", lambda: gain(0.0, C1, VDD, VT, VT), "beta"),
    ("beta_negative", lambda: transconductance(-1e-4, VDD, VT, VT), "beta"),
    ("no_gain", lambda: gain(BETA, C1, 2.0, VT, VT), r"vdd - vtn - \|vtp\|"),
    ("no_gain_negative_vtp", lambda: transconductance(BETA, 2.0, 1.2, -0.8), r"vdd - vtn - \|vtp\|"),
    ("no_gain_trip", lambda: trip_voltage(2.0, 0.8, 1.3), r"vdd - vtn - \|vtp\|"),
    ("vdd_negative", lambda: trip_voltage(-5.0, -3.0, 1.0), "vdd"),
    ("vtn_nan", lambda: gain(BETA, C1, VDD, math.nan, VT), "vtn"),
    ("gamma_zero", lambda: difference(1e-9, 1e-3, G1, gamma=0.0), "gamma"),
    ("gamma_negative", lambda: difference(1e-9, 1e-3, G1, gamma=-1), "gamma must be above zero, not -1"),
    ("gamma_nan", lambda: difference(1e-9, 1e-3, G1, gamma=math.nan), "gamma"),
    ("g1_zero", lambda: difference(1e-9, 1e-3, 0.0), "g1"),
    ("g1_inf", lambda: difference_a2(1e-9, 1e-3, math.inf), "g1"),
    ("time_negative", lambda: difference(-1e-12, 1e-3, G1), "^t must"),
    ("time_inf", lambda: difference_b5(math.inf, 1e-3, G1, 0.0, H1), "^t must"),
    ("time_overflow", lambda: difference(1e-6, 1e-3, G1), "^t is too large"),
    ("dv0_nan", lambda: difference(1e-9, math.nan, G1), "dv0"),
    ("dv0_text", lambda: difference(1e-9, "1m", G1), "dv0"),
    ("dv0_bool", lambda: difference(1e-9, True, G1), "dv0"),
    ("u10_none", lambda: difference(1e-9, 1e-3, G1, u10=None), "u10"),
    ("h1_missing", lambda: difference(1e-9, 1e-3, G1, di=1e-7), "h1"),
    ("h1_zero", lambda: difference(1e-9, 1e-3, G1, di=1e-7, h1=0.0), "h1"),
    ("h1_negative", lambda: equivalent_difference(1e-7, -3e-4, G1, 1e-9), "h1"),
    ("h1_missing_b2", lambda: difference_b2(1e-9, G1, 1e-7, None), "h1"),
    ("di_nan", lambda: difference_b5(1e-9, 1e-3, G1, math.nan, H1), "di"),
    ("vr_zero", lambda: threshold_time(0.0, 1e-3, G1), "vr"),
    ("vr_negative", lambda: time_a2(-1.0, 1e-3, G1), "vr"),
    ("dv0_at_vr", lambda: threshold_time(1.0, 1.0, G1), "dv0"),
    ("dv0_at_minus_vr", lambda: threshold_time(1.0, -1.0, G1), "dv0"),
    ("dv0_past_vr_a2", lambda: time_a2(1.0, 1.5, G1), "dv0"),
    ("dv0_at_vr_b3", lambda: time_b3(0.1, -0.1, G1), "dv0"),
    ("dv0_zero_a2", lambda: time_a2(1.0, 0.0, G1), "dv0"),
    ("dv0_zero_b3", lambda: time_b3(1.0, 0.0, G1), "dv0"),
    ("gamma_one_a3", lambda: time_a3(1.0, G1, 1.0, 1.5), "gamma"),
    ("u10_zero_a3", lambda: time_a3(1.0, G1, 0.9, 0.0), "u10"),
    ("gamma_one_b4", lambda: time_b4(1.0, G1, 1.0, 3.0, 2.5), "gamma"),
    ("v10_at_trip_b4", lambda: time_b4(1.0, G1, 0.9, 2.5, 2.5), "v10"),
    ("current_without_h1_b4", lambda: difference_b4(1e-9, G1, 0.9, 3.0, 2.5, 1e-7), "h1"),
    ("di_zero_b2", lambda: time_b2(1.0, G1, 0.0, H1), "di"),
    ("balance_time_zero", lambda: balancing_current(1e-3, G1, H1, 0.0), "balance_time"),
    ("sigma0_negative", lambda: difference_spread(1e-9, -1e-6, G1), "sigma0"),
    ("sigma0_and_g_zero_spread", lambda: difference_spread(1e-9, 0.0, G1), "sigma0"),
    ("g_negative", lambda: difference_spread(1e-9, 1e-6, G1, g=-1e-6), "^g must"),
    ("sigma0_and_g_zero", lambda: decision_probabilities(1.0, 0.0, 0.0, G1, 1e-9), "sigma0"),
    ("no_spread_at_zero_time", lambda: decision_probabilities(1.0, 0.0, 0.0, G1, 0.0, g=1e-4), "sigma0"),
    ("sigma0_negative_decision", lambda: decision_probabilities(1.0, 0.0, -2e-4, G1, 1e-9), "sigma0"),
    ("mean0_inf", lambda: decision_probabilities(1.0, math.inf, 2e-4, G1, 1e-9), "mean0"),
    ("h1_missing_decision", lambda: decision_probabilities(1.0, 0.0, 2e-4, G1, 1e-9, di=1e-8), "h1"),
    ("time_negative_decision", lambda: decision_probabilities(1.0, 0.0, 2e-4, G1, -1e-9), "^t must"),
    ("sigma0_zero_symmetric", lambda: metastable_probability_symmetric(1.0, 0.0, G1, 1e-9), "sigma0"),
]


@pytest.mark.parametrize("call, message", [refusal[1:] for refusal in REFUSALS], ids=[refusal[0] for refusal in REFUSALS])
def test_refused_input_names_the_parameter(call, message):
    print(f"refusal: expecting {message!r}")
    with pytest.raises(ModelError, match=message):
        call()


def test_values_just_inside_the_limits_work():
    print("small capacitance, barely positive overdrive, gamma near 0 and 1, spread from noise alone")
    assert gain(BETA, 1e-18, VDD, VT, VT) > 0
    assert gain(BETA, C1, 2.000001, VT, VT) == pytest.approx(1e-4 * 1e-6 / C1, rel=1e-6)
    assert math.isfinite(difference(1e-13, 1e-3, G1, gamma=1e-6, u10=0.1))
    assert time_a3(1.0, G1, 1.0 + 1e-9, 1.5) > 0
    assert time_b2(1.0, G1, 1e-15, H1) > 0
    assert difference_spread(0.0, 0.0, G1, g=1e-4) == 0.0
    assert sum(decision_probabilities(1.0, 0.0, 0.0, G1, 1e-12, g=1e-4)) == pytest.approx(1.0)
    assert balancing_current(1e-3, G1, H1, 1e-15) > 0
