# ============================================================================
# test_equations.py  Equations (1) to (3) and the extended noise factor
# ============================================================================
import math

import numpy
import pytest
import sympy

from biarx import equations
from biarx.equations import Rp, Rs, T, T0, Zload, alpha, extra, gamma, gds, gm, gmb, rb

MATCHED = {gm: 1 / Rs}
IDEAL_DEVICE = {gmb: 0, gds: 0, T: T0}


def is_zero(expression):
    return sympy.simplify(expression) == 0


# ----------------------------------------------------------------------------
# Equations (1) and (2)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value, figure", [(sympy.Rational(2, 3), 2.22), (sympy.Integer(1), 3.01)])
def test_equation_2_without_rp_gives_the_paper_floor(value, figure):
    floor = sympy.limit(equations.matched_noise_factor_expression(), Rp, sympy.oo)
    assert is_zero(floor - (1 + gamma))
    assert float(10 * sympy.log(floor.subs(gamma, value), 10)) == pytest.approx(figure, abs=0.01)

    numeric = equations.matched_noise_factor(1e12, float(value))
    assert equations.noise_figure_db(numeric) == pytest.approx(figure, abs=0.01)
    assert equations.noise_figure_db(equations.matched_noise_factor(numpy.inf, float(value))) == \
        pytest.approx(figure, abs=0.01)


def test_equation_1_at_the_match_is_equation_2():
    plain = equations.plain_noise_factor_expression()
    assert is_zero(plain.subs(MATCHED) - equations.matched_noise_factor_expression(Rs=Rs))

    # the paper's own figures, Rs = 50 ohm and 50 x 2^2 / Rp
    paper = 1 + sympy.Integer(50) * 2 ** 2 / Rp + gamma
    assert is_zero(plain.subs({Rs: 50, gm: sympy.Rational(1, 50)}) - paper)
    assert is_zero(equations.matched_noise_factor_expression() - paper)


def test_equation_1_at_a_hand_point():
    # Rs 50, gm 25 mS: gm Rs = 1.25, 1/(gm Rs) = 0.8, Rs/Rp = 0.1
    assert equations.plain_impedance(50, 0.025) == pytest.approx(50 + 40, abs=1e-9)
    assert 1 + 0.1 * (1 + 0.8) ** 2 + 1 * 0.8 == pytest.approx(2.124)
    assert equations.plain_noise_factor(50, 500, 0.025, 1.0) == pytest.approx(2.124, abs=1e-9)

    # gm 40 mS: 1/(gm Rs) = 0.5, Rs/Rp = 0.05, gamma 0.8
    assert 1 + 0.05 * 1.5 ** 2 + 0.8 * 0.5 == pytest.approx(1.5125)
    assert equations.plain_noise_factor(50, 1000, 0.04, 0.8) == pytest.approx(1.5125, abs=1e-9)


def test_equation_2_at_a_hand_point():
    # 1 + 50 x 4 / 400 + 0.7
    assert equations.matched_noise_factor(400, 0.7) == pytest.approx(1 + 0.5 + 0.7, abs=1e-9)
    assert equations.matched_noise_factor(400, 0.7, Rs=25) == pytest.approx(1 + 0.25 + 0.7, abs=1e-9)
    assert equations.noise_figure_db(2.0) == pytest.approx(3.0103, abs=1e-4)


# ----------------------------------------------------------------------------
# Equation (3)
# ----------------------------------------------------------------------------
def test_equation_3_without_feedback_is_equation_1():
    feedback = equations.feedback_impedance_expression(alpha=0)
    assert is_zero(feedback - equations.plain_impedance_expression())
    assert is_zero(equations.feedback_noise_factor_expression() - equations.plain_noise_factor_expression())

    gm_values = numpy.array([0.01, 0.02, 0.05])
    assert numpy.allclose(equations.feedback_impedance(50, gm_values, 0.0, 300 + 40j),
                          equations.plain_impedance(50, gm_values), rtol=0, atol=1e-12)
    assert numpy.allclose(equations.feedback_noise_factor(50, 800, gm_values, 0.9),
                          equations.plain_noise_factor(50, 800, gm_values, 0.9), rtol=0, atol=1e-12)


def test_match_with_a_real_load():
    load = sympy.Symbol("R", positive=True)
    [solved] = sympy.solve(sympy.Eq(1 / gm + alpha * load, Rs), gm)
    assert is_zero(solved - 1 / (Rs - alpha * load))

    # Rs 50, alpha 0.1, Zload 300: gm = 1 / (50 - 30) = 50 mS
    value = float(solved.subs({Rs: 50, alpha: sympy.Rational(1, 10), load: 300}))
    assert value == pytest.approx(0.05, abs=1e-12)
    zs = equations.feedback_impedance(50, value, 0.1, 300.0)
    assert zs == pytest.approx(100.0, abs=1e-9)
    assert equations.reflection(zs - 50, 50) == pytest.approx(0.0, abs=1e-12)
    assert equations.reflection_db(zs - 50, 50) == -numpy.inf

    # the same device without feedback sees 20 ohm: S11 = -30/70
    assert equations.reflection(equations.plain_impedance(50, value) - 50, 50) == pytest.approx(-3 / 7, abs=1e-12)


def test_imaginary_part_of_a_complex_load():
    assert is_zero(sympy.im(equations.feedback_impedance_expression()) - alpha * sympy.im(Zload))

    loads = numpy.array([100 + 50j, 200 - 80j, 300 + 0j])
    zs = equations.feedback_impedance(50, 0.025, 0.2, loads)
    assert numpy.allclose(zs.imag, 0.2 * loads.imag, rtol=0, atol=1e-12)
    assert numpy.allclose(zs.real, 50 + 40 + 0.2 * loads.real, rtol=0, atol=1e-12)


def test_equation_3_at_a_hand_point():
    # 50 + 1/0.025 + 0.2 (100 + 50j) = 110 + 10j
    assert equations.feedback_impedance(50, 0.025, 0.2, 100 + 50j) == pytest.approx(110 + 10j, abs=1e-9)
    assert equations.feedback_noise_factor(50, 500, 0.025, 1.0) == pytest.approx(2.124, abs=1e-9)


# ----------------------------------------------------------------------------
# Input match
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("impedance, coefficient, decibels", [
    (75.0, 25 / 125, -13.9794),
    (25.0, -25 / 75, -9.5424),
    (50 + 50j, 0.2 + 0.4j, -6.9897),
])
def test_reflection_at_hand_points(impedance, coefficient, decibels):
    assert equations.reflection(impedance, 50) == pytest.approx(coefficient, abs=1e-12)
    assert equations.reflection_db(impedance, 50) == pytest.approx(decibels, abs=1e-4)


def test_reflection_db_equals_its_expression():
    lambdified = sympy.lambdify((equations.Zin, Rs), equations.reflection_db_expression(), "numpy")
    impedances = numpy.array([10.0, 49.0, 75 + 20j, 300 - 150j])
    assert numpy.allclose(equations.reflection_db(impedances, 50), lambdified(impedances, 50.0), rtol=0, atol=1e-12)


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------
def test_numeric_forms_broadcast_over_arrays():
    gm_values = numpy.array([0.01, 0.025, 0.05])
    rp_values = numpy.array([[300.0], [3000.0]])
    found = equations.plain_noise_factor(50, rp_values, gm_values, 1.0)
    assert found.shape == (2, 3)
    for row, rp_value in enumerate(rp_values[:, 0]):
        for column, gm_value in enumerate(gm_values):
            assert found[row, column] == pytest.approx(equations.plain_noise_factor(50, rp_value, gm_value, 1.0))

    assert equations.feedback_noise_factor(50, 500, 0.025, [1.0, 1.0]).shape == (2,)
    assert equations.extended_noise_factor(50, 500, 0.04, 0, 0, 1.0, 290, extra=[0.0, 0.1]).shape == (2,)


# ----------------------------------------------------------------------------
# Extended noise factor
# ----------------------------------------------------------------------------
def test_extended_form_without_rb():
    extended = equations.extended_noise_factor_expression().subs(IDEAL_DEVICE).subs(extra, 0)
    assert is_zero(sympy.limit(extended, rb, sympy.oo) - (1 + gamma * gm * Rs / (gm * Rs) ** 2))
    assert is_zero(sympy.limit(extended, rb, sympy.oo) - (1 + gamma / (gm * Rs)))

    # gm Rs = 2, gamma 0.8: 1 + 0.4
    assert equations.extended_noise_factor(50, numpy.inf, 0.04, 0, 0, 0.8, 290) == pytest.approx(1.4, abs=1e-12)
    assert equations.extended_noise_factor(50, 1e15, 0.04, 0, 0, 0.8, 290) == pytest.approx(1.4, abs=1e-9)


def test_temperature_scales_only_the_bracket():
    hot = equations.extended_noise_factor_expression()
    reference = hot.subs(T, T0)
    assert is_zero((hot - 1) - T / T0 * (reference - 1))

    arguments = (50, 600, 0.04, 0.005, 0.003, 0.9)
    cold = equations.extended_noise_factor(*arguments, 290.0, extra=0.07)
    warm = equations.extended_noise_factor(*arguments, 358.15, extra=0.07)
    assert warm - 1 == pytest.approx((358.15 / 290) * (cold - 1), rel=1e-12)


def test_extended_form_at_a_hand_point():
    # gt = 40 + 6 + 4 = 50 mS, Rs/rb = 0.1
    device = 0.8 * 1.1 ** 2 * 0.04 / (0.05 ** 2 * 50)
    assert device == pytest.approx(0.30976)
    bracket = 0.1 + 0.30976 + 0.05
    assert 1 + 358.15 / 290 * bracket == pytest.approx(1.5678036)
    found = equations.extended_noise_factor(50, 500, 0.04, 0.006, 0.004, 0.8, 358.15, extra=0.05)
    assert found == pytest.approx(1.5678036, abs=1e-9)
    assert equations.extended_noise_factor(50, 500, 0.04, 0.006, 0.004, 0.8, 290, T0=358.15, extra=0.05) == \
        pytest.approx(1 + 290 / 358.15 * bracket, abs=1e-9)


def test_extended_form_against_equation_1_at_the_match():
    # rb in place of Rp, ideal device, T = T0 and no further terms
    ratio = sympy.Symbol("x", positive=True)
    plain = equations.plain_noise_factor_expression().subs(MATCHED)
    extended = equations.extended_noise_factor_expression(rb=Rp).subs(IDEAL_DEVICE).subs(extra, 0).subs(MATCHED)

    # both reach 1 + gamma as Rs/Rp goes to 0
    assert is_zero(sympy.limit(plain, Rp, sympy.oo) - (1 + gamma))
    assert is_zero(sympy.limit(extended, Rp, sympy.oo) - (1 + gamma))

    # they differ in the first order of x = Rs/Rp, by (3 - 2 gamma) x - gamma x^2 exactly
    difference = sympy.expand((plain - extended).subs(Rp, Rs / ratio))
    assert is_zero(difference - ((3 - 2 * gamma) * ratio - gamma * ratio ** 2))
    assert sympy.solve(sympy.Eq(difference.coeff(ratio, 1), 0), gamma) == [sympy.Rational(3, 2)]

    # gamma 2/3, Rs/Rp 0.1: (1) gives 1 + 0.4 + 2/3, the extended form 1 + 0.1 + (2/3) 1.21
    first = equations.plain_noise_factor(50, 500, 0.02, 2 / 3)
    second = equations.extended_noise_factor(50, 500, 0.02, 0, 0, 2 / 3, 290)
    assert first == pytest.approx(1 + 0.4 + 2 / 3, abs=1e-12)
    assert second == pytest.approx(1 + 0.1 + 2 / 3 * 1.21, abs=1e-12)
    assert first - second == pytest.approx(0.16, abs=1e-12)


def test_rp_term_of_equation_1_is_a_drain_resistor():
    # a resistor Rp at the drain, referred to the input through the gain gm Rp / (1 + gm Rs)
    gain = gm * Rp / (1 + gm * Rs)
    referred = (Rp ** 2 / Rp) / gain ** 2 / Rs
    term = Rs / Rp * (1 + 1 / (gm * Rs)) ** 2
    assert is_zero(referred - term)

    # as the further term of the extended form, with rb open, it gives (1) at every gm
    extended = equations.extended_noise_factor_expression(extra=term).subs(IDEAL_DEVICE)
    assert is_zero(sympy.limit(extended, rb, sympy.oo) - equations.plain_noise_factor_expression())


# ----------------------------------------------------------------------------
# Invalid inputs
# ----------------------------------------------------------------------------
GOOD = {
    "plain_impedance":       {"Rs": 50.0, "gm": 0.02},
    "plain_noise_factor":    {"Rs": 50.0, "Rp": 500.0, "gm": 0.02, "gamma": 1.0},
    "matched_noise_factor":  {"Rp": 500.0, "gamma": 1.0, "Rs": 50.0},
    "feedback_impedance":    {"Rs": 50.0, "gm": 0.02, "alpha": 0.2, "Zload": 100 + 20j},
    "feedback_noise_factor": {"Rs": 50.0, "Rp": 500.0, "gm": 0.02, "gamma": 1.0},
    "extended_noise_factor": {"Rs": 50.0, "rb": 500.0, "gm": 0.04, "gmb": 0.005, "gds": 0.003, "gamma": 0.9,
                              "T": 300.0, "T0": 290.0, "extra": 0.05},
    "reflection":            {"Zin": 60.0, "Rs": 50.0},
    "reflection_db":         {"Zin": 60.0, "Rs": 50.0},
    "closed_terms":          {"Rs": 50.0, "Zs": 50.4 - 11.8j, "Ysrc": 0.025 + 0.008j, "gm": 0.045, "gt": 0.052,
                              "gamma": 0.84, "rb": 170.0, "rgate": 2.9, "rbias": 26e3, "Zgate": -7.6j, "Rp": 257.0,
                              "Rn": 63.0, "Zhg": 35.1 - 1.6j, "Zo": 8.3 - 524j, "Av": 2.39 + 0.44j, "Rseries": 0.46,
                              "Ycgs": 2.3e-3j, "Ycgd": 1.07e-3j, "Ycgb": 1.3e-4j, "Ycf1": 5e-7 + 4.3e-4j,
                              "Ycf2": 4.1e-3 + 0.13j, "T": 300.15, "T0": 290.0},
    "source_admittance":     {"Zs": 50.4 - 11.8j, "rb": 170.0, "omega": 1.13e10, "Cs": 3e-13},
    "drain_gain":            {"Zs": 50.4 - 11.8j, "Ysrc": 0.025 + 0.008j, "gt": 0.052, "gm": 0.045, "gds": 0.0032,
                              "Ycgs": 2.3e-3j, "Ycf1": 5e-7 + 4.3e-4j, "Ycgd": 1.07e-3j, "Zgate": 0.24 - 7.6j,
                              "Yt": 0.004 - 0.002j},
    "load_conductance":      {"Zs": 50.4 - 11.8j, "Ysrc": 0.025 + 0.008j, "gt": 0.052, "gm": 0.045, "Ycgs": 2.3e-3j,
                              "Ycf1": 5e-7 + 4.3e-4j, "Ycgd": 1.07e-3j, "Zgate": 0.24 - 7.6j, "Zhg": 35.1 - 1.6j,
                              "Zo": 8.3 - 524j, "Av": 2.39 + 0.44j},
}
BAD = {
    "Rs":    (0.0, -50.0, numpy.inf),
    "Rp":    (0.0, -1e-9),
    "rb":    (0.0, -1e-9),
    "gm":    (0.0, -0.02, numpy.inf),
    "gamma": (-1e-9, numpy.inf),
    "gmb":   (-1e-9,),
    "gds":   (-1e-9,),
    "T":     (0.0, -1.0),
    "T0":    (0.0,),
    "extra": (-1e-9,),
    "alpha": (-1e-9, 1 + 1e-9, 0.2j),
    "Zload": (numpy.inf, complex(numpy.nan, 1.0)),
    "Zin":   (numpy.inf,),
    "Zs":    (0.0, numpy.inf),
    "Ysrc":  (numpy.inf,),
    "gt":    (0.0, -0.05),
    "rgate": (-1e-9,),
    "rbias": (0.0, -1.0),
    "Zgate": (numpy.inf,),
    "Rn":    (-1e-9,),
    "Zhg":   (numpy.inf, -0.1 - 1.6j),
    "Zo":    (numpy.inf, -0.1 - 524j),
    "Av":    (0.0, numpy.inf),
    "Rseries": (-1e-9,),
    "omega": (0.0, -1.0),
    "Cs":    (-1e-15,),
    "Yt":    (numpy.inf,),
    "Ycgs":  (numpy.inf, -1e-6 + 2.3e-3j),
    "Ycgd":  (numpy.inf, -1e-6 + 1.07e-3j),
    "Ycgb":  (numpy.inf, -1e-6 + 1.3e-4j),
    "Ycf1":  (numpy.inf, -1e-6 + 4.3e-4j),
    "Ycf2":  (numpy.inf, -1e-6 + 0.13j),
}
CASES = [(name, key, value) for name, good in GOOD.items() for key in good
         for value in BAD.get(key, ()) + (numpy.nan, [], None, "50", [1.0, numpy.nan])]


@pytest.mark.parametrize("name, key, value", CASES)
def test_invalid_input_fails(name, key, value):
    function = getattr(equations, name)
    function(**GOOD[name])
    with pytest.raises(ValueError, match=rf"^{key} "):
        function(**dict(GOOD[name], **{key: value}))


def test_inputs_at_their_limits_pass():
    assert equations.plain_noise_factor(50, numpy.inf, 1e-9, 0.0) == pytest.approx(1.0)
    assert equations.feedback_impedance(50, 0.02, 0.0, 100) == pytest.approx(100.0)
    assert equations.feedback_impedance(50, 0.02, 1.0, 100) == pytest.approx(200.0)
    assert equations.extended_noise_factor(50, numpy.inf, 0.04, 0.0, 0.0, 1.0, 290, extra=0.0) == pytest.approx(1.5)


def test_open_reflection_and_low_noise_factor_fail():
    with pytest.raises(ValueError, match="Zin = -Rs"):
        equations.reflection(-50.0, 50.0)
    with pytest.raises(ValueError, match="at least 1"):
        equations.noise_figure_db(0.999)
    for value in (numpy.nan, numpy.inf, [], "2"):
        with pytest.raises(ValueError, match="^F "):
            equations.noise_figure_db(value)
