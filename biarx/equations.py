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
Ycgs = sympy.Symbol("Ycgs")
Ycgd = sympy.Symbol("Ycgd")
Ycgb = sympy.Symbol("Ycgb")
Ycf1 = sympy.Symbol("Ycf1")
Ycf2 = sympy.Symbol("Ycf2")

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
# node with mcg's gate held at ground (1/Zs, rb, Csb and Cgs). gt = gm + gmb + gds.
#
# The gate node is solved out: Zgate is one over the sum of its branches (cf1
# and Cgd to the drains, Cgs to the source, cf2, Cgb and rg to ground), and Cgs
# then loads the source node by Ysrc' = Ysrc - Ycgs^2 Zgate, lowers the
# transconductance to gt' = gt - gm Ycgs Zgate and couples the drains and the
# source by c = Ycgs (Ycf1 + Ycgd) Zgate. With Ycgs = 0 every referral below is
# that of a gate held by the divider alone.
def source_admittance_expression(Zs=Zs, rb=rb, omega=omega, Cs=Cs):
    """Ysrc = 1/Zs + 1/rb + j omega Cs."""
    return 1 / Zs + 1 / rb + sympy.I * omega * Cs


def loaded_source_expression(Ysrc=Ysrc, Ycgs=Ycgs, Zgate=Zgate):
    """Ysrc' = Ysrc - Ycgs^2 Zgate, the source node with the gate solved out."""
    return Ysrc - Ycgs ** 2 * Zgate


def effective_transconductance_expression(gt=gt, gm=gm, Ycgs=Ycgs, Zgate=Zgate):
    """gt' = gt - gm Ycgs Zgate, the device current per volt at the source."""
    return gt - gm * Ycgs * Zgate


def coupling_expression(Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate):
    """c = Ycgs (Ycf1 + Ycgd) Zgate, between the drains and the source through the gate."""
    return Ycgs * (Ycf1 + Ycgd) * Zgate


def _solved(Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate):
    return (loaded_source_expression(Ysrc, Ycgs, Zgate), effective_transconductance_expression(gt, gm, Ycgs, Zgate),
            coupling_expression(Ycgs, Ycf1, Ycgd, Zgate))


def channel_referral_expression(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate):
    """Input voltage per ampere of current from drain to source: Zs (Ysrc' - c) / (gt' + c)."""
    loaded, effective, coupling = _solved(Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return Zs * (loaded - coupling) / (effective + coupling)


def drain_referral_expression(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate):
    """Input voltage per ampere into the drains, whatever the load: Zs (Ysrc' + gt') / (gt' + c)."""
    loaded, effective, coupling = _solved(Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return Zs * (loaded + effective) / (effective + coupling)


def gate_referral_expression(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate):
    """Input voltage per ampere into the gate node: Zgate ((gm + Ycgs) Zs + (Ycf1 + Ycgd - gm) Rd)."""
    drain = drain_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return Zgate * ((gm + Ycgs) * Zs + (Ycf1 + Ycgd - gm) * drain)


def gate_series_referral_expression(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, Ycgs=Ycgs, Ycgd=Ycgd, Ycgb=Ycgb, Ycf1=Ycf1,
                                    Zgate=Zgate):
    """Input voltage per volt in series with mcg's gate, between the divider and Cgs, Cgd and Cgb.

    The voltage drives currents through gm and mcg's capacitances out of the
    gate node and into the drains and the source. mcg's gate resistance is
    taken as no impedance.
    """
    drain = drain_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    gate = gate_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return (gm + Ycgs) * Zs + (Ycgd - gm) * drain - (Ycgs + Ycgd + Ycgb) * gate


def drain_gain_expression(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, gds=gds, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate,
                          Yt=Yt):
    """Gain from the source voltage to the drains, Yt every branch at the drains but mcg and its gate."""
    loaded, effective, coupling = _solved(Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    upper = Ycf1 + Ycgd
    forward = gm * upper * Zgate + gds
    drains = Yt + upper * (1 - upper * Zgate)
    return (effective + coupling) / (Zs * ((drains + forward) * (loaded + effective)
                                           - (effective + coupling) * (coupling + forward)))


def series_input_term_expression(Rs=Rs, Rseries=Rseries, T=T, T0=T0):
    """Resistance in series with the source (cin's plate, the source path): (T/T0) Rseries/Rs."""
    return T / T0 * Rseries / Rs


def rb_term_expression(Rs=Rs, Zs=Zs, rb=rb, T=T, T0=T0):
    """rb's current at the source node: (T/T0) |Zs|^2 / (rb Rs)."""
    return T / T0 * sympy.Abs(Zs) ** 2 / (rb * Rs)


def channel_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, gamma=gamma, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd,
                            Zgate=Zgate, T=T, T0=T0):
    """mcg's channel noise 4 k T gamma gm: (T/T0) gamma gm |Zs (Ysrc' - c) / (gt' + c)|^2 / Rs."""
    referral = channel_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return T / T0 * gamma * gm * sympy.Abs(referral) ** 2 / Rs


def gate_resistance_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, rgate=rgate, Ycgs=Ycgs, Ycgd=Ycgd,
                                    Ycgb=Ycgb, Ycf1=Ycf1, Zgate=Zgate, T=T, T0=T0):
    """mcg's gate resistance with the gate path, a voltage in series with the gate."""
    referral = gate_series_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycgd, Ycgb, Ycf1, Zgate)
    return T / T0 * rgate * sympy.Abs(referral) ** 2 / Rs


def bias_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, rbias=rbias, Ycf2=Ycf2, Ycgs=Ycgs, Ycf1=Ycf1,
                         Ycgd=Ycgd, Zgate=Zgate, T=T, T0=T0):
    """The divider's own noise: rg and cf2's series resistance into the gate node, cf1's between gate and drains.

    A branch's thermal noise is a current of 4 k T Re(Y) across it.
    """
    gate = gate_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    drain = drain_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    to_ground = (1 / rbias + sympy.re(Ycf2)) * sympy.Abs(gate) ** 2
    to_drains = sympy.re(Ycf1) * sympy.Abs(drain - gate) ** 2
    return T / T0 * (to_ground + to_drains) / Rs


def tank_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, Rp=Rp, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate,
                         T=T, T0=T0):
    """The loss at the drains, Rp = 1 / the sum of its conductances: (T/T0) |Rd|^2 / (Rp Rs)."""
    drain = drain_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return T / T0 * sympy.Abs(drain) ** 2 / (Rp * Rs)


def out_term_expression(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, Rn=Rn, Zhg=Zhg, Zo=Zo, Av=Av, Ycgs=Ycgs, Ycf1=Ycf1,
                        Ycgd=Ycgd, Zgate=Zgate, T=T, T0=T0):
    """A series source between the drains and out, of noise resistance Rn.

    It reaches out through Zo/(Zhg + Zo), referred through the gain Av from the
    source to out, and drives a current through out's load that returns
    through the drains.
    """
    drain = drain_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    referral = Zo / ((Zhg + Zo) * Av) - drain / (Zhg + Zo)
    return T / T0 * Rn * sympy.Abs(referral) ** 2 / Rs


def load_conductance_expression(Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, Zhg=Zhg, Zo=Zo, Av=Av, Ycgs=Ycgs, Ycf1=Ycf1,
                                Ycgd=Ycgd, Zgate=Zgate):
    """Out's load as a loss at the drains: Re(Zo) |1 + Zhg / (Av Rd)|^2 / |Zhg + Zo|^2.

    Its noise drives a current through Zhg into the drains and also reaches
    out directly through Zhg/(Zhg + Zo); both are taken into the one
    conductance that the tank term counts.
    """
    drain = drain_referral_expression(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
    return sympy.re(Zo) * sympy.Abs(1 + Zhg / (Av * drain)) ** 2 / sympy.Abs(Zhg + Zo) ** 2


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


def _passive(name, value):
    """A finite impedance or admittance of a passive branch: no negative real part."""
    array = _finite(name, value, complex_allowed=True)
    if (numpy.real(array) < 0).any():
        raise ValueError(f"{name} must have no negative real part, got {value!r}")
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
_GAIN = (Zs, Ysrc, gt, gm, gds, Ycgs, Ycf1, Ycgd, Zgate, Yt)
_DRAIN_GAIN = sympy.lambdify(_GAIN, drain_gain_expression(), "numpy")
_REFERRAL = (Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate)
_LOAD = _REFERRAL + (Zhg, Zo, Av)
_LOAD_CONDUCTANCE = sympy.lambdify(_LOAD, load_conductance_expression(), "numpy")
_CLOSED_TERMS = {
    "series":  (series_input_term_expression(), (Rs, Rseries, T, T0)),
    "rb":      (rb_term_expression(), (Rs, Zs, rb, T, T0)),
    "channel": (channel_term_expression(), _REFERRAL + (Rs, gamma, T, T0)),
    "gate":    (gate_resistance_term_expression(), _REFERRAL + (Rs, Ycgb, rgate, T, T0)),
    "bias":    (bias_term_expression(), _REFERRAL + (Rs, rbias, Ycf2, T, T0)),
    "tank":    (tank_term_expression(), _REFERRAL + (Rs, Rp, T, T0)),
    "out":     (out_term_expression(), _REFERRAL + (Rs, Rn, Zhg, Zo, Av, T, T0)),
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


def _checked(given):
    values = {name: _CLOSED_INPUTS[name](value) for name, value in given.items()}
    for name in ("Zs", "Av"):
        if name in values and (values[name] == 0).any():
            raise ValueError(f"{name} must not be 0")
    if "Zhg" in values and (values["Zhg"] + values["Zo"] == 0).any():
        raise ValueError("Zhg + Zo must not be 0")
    return values


def _referred(function, name, values, symbols):
    with numpy.errstate(divide="ignore", invalid="ignore"):
        found = _evaluate(function, *(values[str(symbol)] for symbol in symbols))
    if not numpy.isfinite(found).all():
        raise ValueError(f"the {name} is not finite")
    return found


def drain_gain(Zs, Ysrc, gt, gm, gds, Ycgs, Ycf1, Ycgd, Zgate, Yt):
    """Gain from the source voltage to the drains; admittances in S, Yt every branch at the drains but mcg's."""
    values = _checked(dict(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate))
    values.update(gds=_not_negative("gds", gds), Yt=_finite("Yt", Yt, complex_allowed=True))
    try:
        return _referred(_DRAIN_GAIN, "gain", values, _GAIN)
    except ValueError:
        raise ValueError("the drains see no load, so the gain is not finite") from None


def load_conductance(Zs, Ysrc, gt, gm, Ycgs, Ycf1, Ycgd, Zgate, Zhg, Zo, Av):
    """Out's load as a loss (S) at the drains, with its direct path to out."""
    values = _checked(dict(Zs=Zs, Ysrc=Ysrc, gt=gt, gm=gm, Ycgs=Ycgs, Ycf1=Ycf1, Ycgd=Ycgd, Zgate=Zgate, Zhg=Zhg,
                           Zo=Zo, Av=Av))
    return numpy.real(_referred(_LOAD_CONDUCTANCE, "load conductance", values, _LOAD))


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
    "Zhg": lambda value: _passive("Zhg", value),
    "Zo": lambda value: _passive("Zo", value),
    "Av": lambda value: _finite("Av", value, complex_allowed=True),
    "Rseries": lambda value: _not_negative("Rseries", value),
    "Ycgs": lambda value: _passive("Ycgs", value),
    "Ycgd": lambda value: _passive("Ycgd", value),
    "Ycgb": lambda value: _passive("Ycgb", value),
    "Ycf1": lambda value: _passive("Ycf1", value),
    "Ycf2": lambda value: _passive("Ycf2", value),
    "T": lambda value: _positive("T", value),
    "T0": lambda value: _positive("T0", value),
}


def closed_terms(Rs, Zs, Ysrc, gm, gt, gamma, rb, rgate, rbias, Zgate, Rp, Rn, Zhg, Zo, Av, Rseries, Ycgs, Ycgd, Ycgb,
                 Ycf1, Ycf2, T, T0=REFERENCE_TEMPERATURE):
    """Noise factor that each internal source adds, by name in TERMS order.

    Resistances in ohm (rb, rbias and Rp may be infinite), conductances and
    admittances in S, Rn the series source's noise resistance between the
    drains and out, Zhg the branch that it sits in, Zo out's load, Av the
    gain from the source to out, Ycgs, Ycgd and Ycgb mcg's capacitances, Ycf1
    and Ycf2 the divider's branches with their series resistance, Zgate the
    gate node with every branch, temperatures in K.
    """
    given = dict(Rs=Rs, Zs=Zs, Ysrc=Ysrc, gm=gm, gt=gt, gamma=gamma, rb=rb, rgate=rgate, rbias=rbias, Zgate=Zgate,
                 Rp=Rp, Rn=Rn, Zhg=Zhg, Zo=Zo, Av=Av, Rseries=Rseries, Ycgs=Ycgs, Ycgd=Ycgd, Ycgb=Ycgb, Ycf1=Ycf1,
                 Ycf2=Ycf2, T=T, T0=T0)
    values = _checked(given)
    terms = {}
    for name, (function, symbols) in _CLOSED_FUNCTIONS.items():
        with numpy.errstate(divide="ignore", invalid="ignore"):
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
