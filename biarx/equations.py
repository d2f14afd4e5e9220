# ============================================================================
# equations.py  Input match and noise factor of the CG stage
# ============================================================================
import numpy
import sympy

# Equations (1) to (3) follow "Reconfigurable CMOS low-noise amplifier for
# multi-mode/multi-band wireless receiver", Section II.2. The paper's NF is a
# noise factor (a ratio), and noise_figure_db gives 10 log10 of it.

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------
Rs = sympy.Symbol("Rs", positive=True)
Rp = sympy.Symbol("Rp", positive=True)
gm = sympy.Symbol("gm", positive=True)
gamma = sympy.Symbol("gamma", positive=True)
alpha = sympy.Symbol("alpha", real=True)
Zload = sympy.Symbol("Zload")
Zin = sympy.Symbol("Zin")
rb = sympy.Symbol("rb", positive=True)
gmb = sympy.Symbol("gmb", nonnegative=True)
gds = sympy.Symbol("gds", nonnegative=True)
T = sympy.Symbol("T", positive=True)
T0 = sympy.Symbol("T0", positive=True)
extra = sympy.Symbol("extra", nonnegative=True)

PAPER_RS = sympy.Integer(50)
REFERENCE_TEMPERATURE = 290.0


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------
def plain_impedance_expression(Rs=Rs, gm=gm):
    """Equation (1): Zs = Rs + 1/gm."""
    return Rs + 1 / gm


def plain_noise_factor_expression(Rs=Rs, Rp=Rp, gm=gm, gamma=gamma):
    """Equation (1): NF = 1 + (Rs/Rp) (1 + 1/(gm Rs))^2 + gamma/(gm Rs)."""
    return 1 + Rs / Rp * (1 + 1 / (gm * Rs)) ** 2 + gamma / (gm * Rs)


def matched_noise_factor_expression(Rp=Rp, gamma=gamma, Rs=PAPER_RS):
    """Equation (2): NF = 1 + Rs 2^2 / Rp + gamma at gm = 1/Rs, with the paper's Rs = 50 ohm by default."""
    return 1 + Rs * 2 ** 2 / Rp + gamma


def feedback_impedance_expression(Rs=Rs, gm=gm, alpha=alpha, Zload=Zload):
    """Equation (3): Zs = Rs + 1/gm + alpha Zload(j omega)."""
    return Rs + 1 / gm + alpha * Zload


def feedback_noise_factor_expression(Rs=Rs, Rp=Rp, gm=gm, gamma=gamma):
    """Equation (3): the noise factor of (1), because the paper takes the feedback as noiseless."""
    return plain_noise_factor_expression(Rs, Rp, gm, gamma)


def extended_noise_factor_expression(Rs=Rs, rb=rb, gm=gm, gmb=gmb, gds=gds, gamma=gamma, T=T, T0=T0,
                                     extra=extra):
    """F = 1 + (T/T0) [Rs/rb + gamma (1 + Rs/rb)^2 gm / (gt^2 Rs) + extra], gt = gm + gmb + gds."""
    total = gm + gmb + gds
    return 1 + T / T0 * (Rs / rb + gamma * (1 + Rs / rb) ** 2 * gm / (total ** 2 * Rs) + extra)


def reflection_expression(Zin=Zin, Rs=Rs):
    """S11 = (Zin - Rs)/(Zin + Rs), where Zin = Zs - Rs is the impedance into the device."""
    return (Zin - Rs) / (Zin + Rs)


def reflection_db_expression(Zin=Zin, Rs=Rs):
    """20 log10 |S11|."""
    return 20 * sympy.log(sympy.Abs(reflection_expression(Zin, Rs)), 10)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def _array(name, value, complex_allowed=False):
    kinds = "iufc" if complex_allowed else "iuf"
    try:
        array = numpy.asarray(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if array.dtype.kind not in kinds:
        wanted = "a real or complex number" if complex_allowed else "a real number"
        raise ValueError(f"{name} must be {wanted}, not {value!r}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if numpy.isnan(array).any():
        raise ValueError(f"{name} holds NaN")
    return array


def _finite(name, value, complex_allowed=False):
    array = _array(name, value, complex_allowed)
    if not numpy.isfinite(array).all():
        raise ValueError(f"{name} must be finite")
    return array


def _positive(name, value, infinite=False):
    """Above zero; an open resistor may be passed as infinity where infinite is set."""
    array = _array(name, value)
    if not (array > 0).all():
        raise ValueError(f"{name} must be above 0, got {value!r}")
    if not infinite and not numpy.isfinite(array).all():
        raise ValueError(f"{name} must be finite")
    return array


def _not_negative(name, value):
    array = _finite(name, value)
    if (array < 0).any():
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return array


def _fraction(name, value):
    array = _finite(name, value)
    if ((array < 0) | (array > 1)).any():
        raise ValueError(f"{name} must lie in 0 to 1, got {value!r}")
    return array


def _evaluate(function, *arrays):
    shape = numpy.broadcast_shapes(*(array.shape for array in arrays))
    result = numpy.broadcast_to(function(*arrays), shape).copy()
    return result[()]


# ----------------------------------------------------------------------------
# Numeric forms
# ----------------------------------------------------------------------------
_PLAIN_IMPEDANCE = sympy.lambdify((Rs, gm), plain_impedance_expression(), "numpy")
_PLAIN_NOISE = sympy.lambdify((Rs, Rp, gm, gamma), plain_noise_factor_expression(), "numpy")
_MATCHED_NOISE = sympy.lambdify((Rp, gamma, Rs), matched_noise_factor_expression(Rs=Rs), "numpy")
_FEEDBACK_IMPEDANCE = sympy.lambdify((Rs, gm, alpha, Zload), feedback_impedance_expression(), "numpy")
_FEEDBACK_NOISE = sympy.lambdify((Rs, Rp, gm, gamma), feedback_noise_factor_expression(), "numpy")
_EXTENDED_NOISE = sympy.lambdify((Rs, rb, gm, gmb, gds, gamma, T, T0, extra),
                                 extended_noise_factor_expression(), "numpy")
_REFLECTION = sympy.lambdify((Zin, Rs), reflection_expression(), "numpy")


def plain_impedance(Rs, gm):
    """Equation (1), Zs in ohm, for Rs in ohm and gm in S."""
    return _evaluate(_PLAIN_IMPEDANCE, _positive("Rs", Rs), _positive("gm", gm))


def plain_noise_factor(Rs, Rp, gm, gamma):
    """Equation (1), noise factor; Rp may be infinite."""
    return _evaluate(_PLAIN_NOISE, _positive("Rs", Rs), _positive("Rp", Rp, infinite=True),
                     _positive("gm", gm), _not_negative("gamma", gamma))


def matched_noise_factor(Rp, gamma, Rs=50.0):
    """Equation (2), noise factor at gm = 1/Rs; Rp may be infinite."""
    return _evaluate(_MATCHED_NOISE, _positive("Rp", Rp, infinite=True), _not_negative("gamma", gamma),
                     _positive("Rs", Rs))


def feedback_impedance(Rs, gm, alpha, Zload):
    """Equation (3), Zs in ohm; Zload may be complex, alpha is the feedback fraction (0 to 1)."""
    return _evaluate(_FEEDBACK_IMPEDANCE, _positive("Rs", Rs), _positive("gm", gm), _fraction("alpha", alpha),
                     _finite("Zload", Zload, complex_allowed=True))


def feedback_noise_factor(Rs, Rp, gm, gamma):
    """Equation (3), noise factor, the same as (1)."""
    return _evaluate(_FEEDBACK_NOISE, _positive("Rs", Rs), _positive("Rp", Rp, infinite=True),
                     _positive("gm", gm), _not_negative("gamma", gamma))


def extended_noise_factor(Rs, rb, gm, gmb, gds, gamma, T, T0=REFERENCE_TEMPERATURE, extra=0.0):
    """Noise factor of the extended model; T and T0 in K, extra the sum of the further terms, rb may be infinite."""
    return _evaluate(_EXTENDED_NOISE, _positive("Rs", Rs), _positive("rb", rb, infinite=True),
                     _positive("gm", gm), _not_negative("gmb", gmb), _not_negative("gds", gds),
                     _not_negative("gamma", gamma), _positive("T", T), _positive("T0", T0),
                     _not_negative("extra", extra))


def reflection(Zin, Rs):
    """S11 for the impedance Zin (ohm) into the device, against the source resistance Rs."""
    Zin = _finite("Zin", Zin, complex_allowed=True)
    Rs = _positive("Rs", Rs)
    if (Zin + Rs == 0).any():
        raise ValueError("Zin = -Rs gives no finite S11")
    return _evaluate(_REFLECTION, Zin, Rs)


def reflection_db(Zin, Rs):
    """20 log10 |S11| in dB; an exact match gives -inf."""
    magnitude = numpy.abs(reflection(Zin, Rs))
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(magnitude)


def noise_figure_db(F):
    """10 log10 of a noise factor."""
    F = _finite("F", F)
    if (F < 1).any():
        raise ValueError(f"a noise factor is at least 1, got {F!r}")
    return 10 * numpy.log10(F)
