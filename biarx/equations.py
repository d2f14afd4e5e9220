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

# closed form of the extended model; the impedances and the gain may be complex
Zs = sympy.Symbol("Zs")
Ysrc = sympy.Symbol("Ysrc")
gt = sympy.Symbol("gt", positive=True)
Rseries = sympy.Symbol("Rseries", nonnegative=True)
rgate = sympy.Symbol("rgate", nonnegative=True)
rbias = sympy.Symbol("rbias", positive=True)
Zgate = sympy.Symbol("Zgate")
Rn = sympy.Symbol("Rn", nonnegative=True)
Zhg = sympy.Symbol("Zhg")
Zo = sympy.Symbol("Zo")
Av = sympy.Symbol("Av")
omega = sympy.Symbol("omega", positive=True)
Cs = sympy.Symbol("Cs", nonnegative=True)
Yt = sympy.Symbol("Yt")
a = sympy.Symbol("a")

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
# Closed form of the extended model
# ----------------------------------------------------------------------------
# Every term is the noise factor that one internal source adds: its density over
# 4 k T, times |its referral to a voltage at the input|^2, over Rs, at T/T0. The
# source impedance Zs holds cin, and Ysrc is everything that loads the source
# node (1/Zs, rb and mcg's source capacitance). gt = gm + gmb + gds.
def source_admittance_expression(Zs=Zs, rb=rb, omega=omega, Cs=Cs):
    """Ysrc = 1/Zs + 1/rb + j omega Cs."""
    return 1 / Zs + 1 / rb + sympy.I * omega * Cs


def channel_referral_expression(Zs=Zs, Ysrc=Ysrc, gt=gt):
    """Input voltage per ampere of current from drain to source: Zs Ysrc / gt."""
    return Zs * Ysrc / gt


def drain_referral_expression(Zs=Zs, Ysrc=Ysrc, gt=gt):
    """Input voltage per ampere into the drains, whatever alpha and Zload: Zs (1 + Ysrc/gt)."""
    return Zs * (1 + Ysrc / gt)


def drain_gain_expression(Zs=Zs, Ysrc=Ysrc, gt=gt, a=a, Yt=Yt):
    """Gain from the source voltage to the drains, a = alpha gm + gds and Yt the drains' own admittance."""
    return 1 / (Zs * (Ysrc * (a + Yt) / gt + Yt))


def series_input_term_expression(Rs=Rs, Rseries=Rseries, T=T, T0=T0):
    """Resistance in series with the source (cin's plate, the source path): (T/T0) Rseries/Rs."""
    return T / T0 * Rseries / Rs


def rb_term_expression(Rs=Rs, Zs=Zs, rb=rb, T=T, T0=T0):
    """rb's current at the source node: (T/T0) |Zs|^2 / (rb Rs)."""
    return T / T0 * sympy.Abs(Zs) ** 2 / (rb * Rs)


def channel_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, gamma=gamma, T=T, T0=T0):
    """mcg's channel noise 4 k T gamma gm: (T/T0) gamma gm |Zs Ysrc / gt|^2 / Rs."""
    return T / T0 * gamma * gm * sympy.Abs(channel_referral_expression(Zs, Ysrc, gt)) ** 2 / Rs


def gate_resistance_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, rgate=rgate, T=T, T0=T0):
    """mcg's gate resistance, a voltage that gm turns into channel current."""
    return T / T0 * rgate * gm ** 2 * sympy.Abs(channel_referral_expression(Zs, Ysrc, gt)) ** 2 / Rs


def bias_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, rbias=rbias, Zgate=Zgate, T=T, T0=T0):
    """rg's current into the gate node, whose impedance Zgate the feedback divider sets."""
    return T / T0 * sympy.Abs(gm * Zgate * channel_referral_expression(Zs, Ysrc, gt)) ** 2 / (rbias * Rs)


def tank_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gt=gt, Rp=Rp, T=T, T0=T0):
    """The loss at the drains, Rp = 1/Re(Ytank): (T/T0) |Zs (1 + Ysrc/gt)|^2 / (Rp Rs)."""
    return T / T0 * sympy.Abs(drain_referral_expression(Zs, Ysrc, gt)) ** 2 / (Rp * Rs)


def out_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gt=gt, Rn=Rn, Zhg=Zhg, Zo=Zo, Av=Av, T=T, T0=T0):
    """A series source between the drains and out, of noise resistance Rn.

    It reaches out through Zo/(Zhg + Zo), referred through the gain Av from the
    source to out, and drives a current through out's load that returns
    through the drains.
    """
    referral = Zo / ((Zhg + Zo) * Av) - drain_referral_expression(Zs, Ysrc, gt) / (Zhg + Zo)
    return T / T0 * Rn * sympy.Abs(referral) ** 2 / Rs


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
_SOURCE_ADMITTANCE = sympy.lambdify((Zs, rb, omega, Cs), source_admittance_expression(), "numpy")
_DRAIN_GAIN = sympy.lambdify((Zs, Ysrc, gt, a, Yt), drain_gain_expression(), "numpy")
_CLOSED_TERMS = {
    "series":  (series_input_term_expression(), (Rs, Rseries, T, T0)),
    "rb":      (rb_term_expression(), (Rs, Zs, rb, T, T0)),
    "channel": (channel_term_expression(), (Rs, Zs, Ysrc, gm, gt, gamma, T, T0)),
    "gate":    (gate_resistance_term_expression(), (Rs, Zs, Ysrc, gm, gt, rgate, T, T0)),
    "bias":    (bias_term_expression(), (Rs, Zs, Ysrc, gm, gt, rbias, Zgate, T, T0)),
    "tank":    (tank_term_expression(), (Rs, Zs, Ysrc, gt, Rp, T, T0)),
    "out":     (out_term_expression(), (Rs, Zs, Ysrc, gt, Rn, Zhg, Zo, Av, T, T0)),
}
_CLOSED_FUNCTIONS = {name: (sympy.lambdify(symbols, expression, "numpy"), [str(symbol) for symbol in symbols])
                     for name, (expression, symbols) in _CLOSED_TERMS.items()}
TERMS = tuple(_CLOSED_TERMS)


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


def source_admittance(Zs, rb, omega, Cs):
    """Ysrc in S: the source impedance Zs (ohm, complex), rb (ohm, may be infinite) and Cs (F) at omega (rad/s)."""
    Zs = _finite("Zs", Zs, complex_allowed=True)
    if (Zs == 0).any():
        raise ValueError("Zs must not be 0")
    return _evaluate(_SOURCE_ADMITTANCE, Zs, _positive("rb", rb, infinite=True), _positive("omega", omega),
                     _not_negative("Cs", Cs))


def drain_gain(Zs, Ysrc, gt, a, Yt):
    """Gain from the source voltage to the drains; a = alpha gm + gds and Yt the drains' admittance, in S."""
    Zs = _finite("Zs", Zs, complex_allowed=True)
    if (Zs == 0).any():
        raise ValueError("Zs must not be 0")
    values = (_finite("Ysrc", Ysrc, complex_allowed=True), _positive("gt", gt), _finite("a", a, complex_allowed=True),
              _finite("Yt", Yt, complex_allowed=True))
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gain = _evaluate(_DRAIN_GAIN, Zs, *values)
    if not numpy.isfinite(gain).all():
        raise ValueError("the drains see no load, so the gain is not finite")
    return gain


def drain_resistance(conductances):
    """Rp in ohm: one over the sum of the loss conductances (S) at the drains; no loss gives infinity."""
    if not conductances:
        raise ValueError("conductances is empty")
    total = 0.0
    for name, value in conductances.items():
        total += float(_not_negative(f"conductance of {name}", value))
    return numpy.inf if total == 0 else 1 / total


_CLOSED_INPUTS = {
    "Rs": lambda value: _positive("Rs", value),
    "Zs": lambda value: _finite("Zs", value, complex_allowed=True),
    "Ysrc": lambda value: _finite("Ysrc", value, complex_allowed=True),
    "gm": lambda value: _positive("gm", value),
    "gt": lambda value: _positive("gt", value),
    "gamma": lambda value: _not_negative("gamma", value),
    "rb": lambda value: _positive("rb", value, infinite=True),
    "rgate": lambda value: _not_negative("rgate", value),
    "rbias": lambda value: _positive("rbias", value, infinite=True),
    "Zgate": lambda value: _finite("Zgate", value, complex_allowed=True),
    "Rp": lambda value: _positive("Rp", value, infinite=True),
    "Rn": lambda value: _not_negative("Rn", value),
    "Zhg": lambda value: _finite("Zhg", value, complex_allowed=True),
    "Zo": lambda value: _finite("Zo", value, complex_allowed=True),
    "Av": lambda value: _finite("Av", value, complex_allowed=True),
    "Rseries": lambda value: _not_negative("Rseries", value),
    "T": lambda value: _positive("T", value),
    "T0": lambda value: _positive("T0", value),
}


def closed_terms(Rs, Zs, Ysrc, gm, gt, gamma, rb, rgate, rbias, Zgate, Rp, Rn, Zhg, Zo, Av, Rseries, T,
                 T0=REFERENCE_TEMPERATURE):
    """Noise factor that each internal source adds, by name in TERMS order.

    Resistances in ohm (rb, rbias and Rp may be infinite), conductances in S,
    Rn the series source's noise resistance between the drains and out, Zhg
    the branch that it sits in, Zo out's load, Av the gain from the source
    to out, temperatures in K.
    """
    given = dict(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, gamma=gamma, rb=rb, rgate=rgate, rbias=rbias, Zgate=Zgate,
                 Rp=Rp, Rn=Rn, Zhg=Zhg, Zo=Zo, Av=Av, Rseries=Rseries, T=T, T0=T0)
    values = {name: _CLOSED_INPUTS[name](value) for name, value in given.items()}
    for name in ("Zs", "Av"):
        if (values[name] == 0).any():
            raise ValueError(f"{name} must not be 0")
    if (values["Zhg"] + values["Zo"] == 0).any():
        raise ValueError("Zhg + Zo must not be 0")
    terms = {}
    for name, (function, symbols) in _CLOSED_FUNCTIONS.items():
        found = numpy.real(_evaluate(function, *(values[symbol] for symbol in symbols)))
        if not numpy.isfinite(found).all():
            raise ValueError(f"the {name} term is not finite")
        terms[name] = found
    return terms


def closed_noise_factor(**inputs):
    """1 plus every term of closed_terms."""
    return 1 + sum(closed_terms(**inputs).values())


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
