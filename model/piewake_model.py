"""Piewake channel model: gain, noise, supply rejection, distortion and wake time from block figures."""

import math

import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Every parameter that the model reads, in SI units. Complex transfer factors are stored as [real, imag].
PARAMETERS = (
    "temp_c", "vdd",
    "c_source", "c_node", "g_node", "buffer_gain", "gate_current_in",
    "c_in", "c_f", "c_sum", "g_stack", "open_loop_dc", "open_loop_pole", "gate_current_sum",
    "supply_to_bufout", "supply_to_ota", "c_supply_sum", "c_supply_ref", "g_ref", "c_ref",
    "sync_us", "bias_us", "follow_us", "release_before", "release_after", "out_final",
)


def check_parameters(parameters):
    """The parameters as floats or complex numbers. A missing, non-numeric or non-finite entry fails."""
    checked = {}
    for name in PARAMETERS:
        if name not in parameters:
            raise ValueError(f"model parameter {name} is missing")
        value = parameters[name]
        if isinstance(value, (list, tuple)):
            if len(value) != 2:
                raise ValueError(f"model parameter {name} is not a [real, imag] pair")
            value = complex(float(value[0]), float(value[1]))
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            value = float(value)
        else:
            raise ValueError(f"model parameter {name} is not a number: {value!r}")
        if not np.isfinite(value):
            raise ValueError(f"model parameter {name} is not finite")
        checked[name] = value
    for name in ("c_source", "c_node", "c_in", "c_f", "c_ref", "g_node", "g_stack", "open_loop_dc", "open_loop_pole"):
        if checked[name].real <= 0:
            raise ValueError(f"model parameter {name} must be positive")
    return checked


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


# Small-signal path

def open_loop(frequency, dc_gain, pole):
    """OTA gain from its differential input to out, one pole, loaded by the feedback network and 10 pF."""
    return dc_gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole)


def input_divider(frequency, c_source, c_node, g_node):
    """in over the open-circuit voltage: the source capacitance against the node's capacitance and the gate element."""
    s = laplace(frequency)
    return s * c_source / (s * (c_source + c_node) + g_node)


def sum_admittances(frequency, p):
    """Feedback admittance (Cf with the stack) and everything that the summing node sees."""
    s = laplace(frequency)
    feedback = s * p["c_f"] + p["g_stack"]
    node = s * (p["c_in"] + p["c_sum"]) + feedback
    return feedback, node


def feedback_gain(frequency, p):
    """out over bufout: -s Cin / (Yf + Ysum / A)."""
    feedback, node = sum_admittances(frequency, p)
    loop = open_loop(frequency, p["open_loop_dc"], p["open_loop_pole"])
    return -laplace(frequency) * p["c_in"] / (feedback + node / loop)


def noise_gain(frequency, p):
    """out over ref, the amplifier's noise gain: (Ysum / Yf) / (1 + Ysum / (A Yf))."""
    feedback, node = sum_admittances(frequency, p)
    loop = open_loop(frequency, p["open_loop_dc"], p["open_loop_pole"])
    return (node / feedback) / (1 + node / (loop * feedback))


def sum_transimpedance(frequency, p):
    """out per unit current into the summing node."""
    feedback, node = sum_admittances(frequency, p)
    loop = open_loop(frequency, p["open_loop_dc"], p["open_loop_pole"])
    return -1 / (feedback + node / loop)


def ota_supply_gain(frequency, p):
    """out per unit of the OTA's own output term, closed around the loop: 1 / (1 + A Yf / Ysum)."""
    feedback, node = sum_admittances(frequency, p)
    loop = open_loop(frequency, p["open_loop_dc"], p["open_loop_pole"])
    return 1 / (1 + loop * feedback / node)


def channel_gain(frequency, p):
    """out over the open-circuit voltage."""
    divider = input_divider(frequency, p["c_source"], p["c_node"], p["g_node"])
    return divider * abs(p["buffer_gain"]) * feedback_gain(frequency, p)


def db(value):
    return 20 * np.log10(np.abs(value))


# Supply rejection

def supply_rejection_db(signal_gain, paths):
    """Signal gain over the supply's gain to out, each path complex and summed with its phase."""
    supply = sum(paths)
    if abs(supply) == 0:
        raise ValueError("no supply path reaches the output")
    return float(db(abs(signal_gain) / abs(supply)))


def ref_impedance(frequency, p):
    """ref's impedance with the OTA's input on it: the filter and its capacitors."""
    return 1 / (p["g_ref"] + laplace(frequency) * p["c_ref"])


def supply_paths(frequency, p):
    """out per unit of supply, path by path.

    Each input takes a charge from the supply (the input pair's overlap to its diode node, at ref also
    the balance capacitor and the divider through the filter), given as an equivalent capacitance.
    At ref it makes a voltage on ref's impedance that the noise gain carries to out. At sum it reaches
    out through the feedback network. The two have opposite signs and nearly cancel.
    """
    s = laplace(frequency)
    return {
        "ref": s * p["c_supply_ref"] * ref_impedance(frequency, p) * noise_gain(frequency, p),
        "sum": s * p["c_supply_sum"] * sum_transimpedance(frequency, p),
        "buffer": p["supply_to_bufout"] * feedback_gain(frequency, p),
        "ota": p["supply_to_ota"] * ota_supply_gain(frequency, p),
    }


# Noise

def resistor_current_density(conductance, temp_c):
    """Thermal current noise of a conductance, A^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * conductance


def shot_current_density(current):
    return 2 * CHARGE * abs(current)


def integrated_rms(frequency, density):
    """Root of the density integrated over frequency, trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("the noise spectrum needs rising frequencies and densities of at least zero")
    return math.sqrt(np.trapezoid(density, frequency))


def noise_contributors(frequency, p, at_bufout, at_out):
    """Input-referred densities (V^2/Hz at the open-circuit voltage) of every contributor.

    at_bufout and at_out map a name to a block's own output density from .noise (V^2/Hz at bufout,
    or at out with bufout held). The currents at in and sum are added from their figures here.
    """
    s = laplace(frequency)
    divider = input_divider(frequency, p["c_source"], p["c_node"], p["g_node"])
    to_bufout = np.abs(divider * p["buffer_gain"]) ** 2
    to_out = np.abs(channel_gain(frequency, p)) ** 2
    # a current into in reaches the open-circuit voltage as i / (s Cs), whatever the node holds
    current_at_in = 1 / np.abs(s * p["c_source"]) ** 2
    current_at_sum = np.abs(sum_transimpedance(frequency, p)) ** 2 / to_out

    densities = {name: np.asarray(value) / to_bufout for name, value in at_bufout.items()}
    densities.update({name: np.asarray(value) / to_out for name, value in at_out.items()})
    densities["gate_current_in"] = shot_current_density(p["gate_current_in"]) * current_at_in
    densities["gate_element"] = resistor_current_density(p["g_node"], p["temp_c"]) * current_at_in
    densities["gate_current_sum"] = shot_current_density(p["gate_current_sum"]) * current_at_sum
    densities["feedback_stack"] = resistor_current_density(p["g_stack"], p["temp_c"]) * current_at_sum
    return densities


# Distortion

def thd_pct(period, harmonics=9):
    """THD of one period sampled evenly, harmonics 2 to harmonics against the fundamental."""
    samples = np.asarray(period, dtype=float)
    if samples.size < 2 * harmonics + 2 or not np.all(np.isfinite(samples)):
        raise ValueError("too few or non-finite samples for the THD")
    spectrum = np.abs(np.fft.rfft(samples))
    if spectrum[1] == 0:
        raise ValueError("the fundamental is zero")
    return 100 * math.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2)) / spectrum[1]


def fit_curve(x, y, centre, span, degree=7):
    """Polynomial of y against x - centre over centre +- span, from a DC sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x - centre) <= span
    if np.count_nonzero(inside) < 3 * degree:
        raise ValueError(f"the sweep holds {np.count_nonzero(inside)} points within {span:g} V of {centre:g} V")
    return Polynomial.fit(x[inside] - centre, y[inside], degree)


def fit_charge_current(time, voltage, current, degree=7):
    """Charge and current of an element against the voltage across it, from a periodic drive.

    current is fitted as dQ(v)/dt + I(v) with polynomials Q and I of v, over whole periods. Q has no
    constant term. Over one sine the pair can follow any periodic current up to the degree, so the
    curves hold at the drive's own amplitude only. A fit that leaves more than a tenth of the current's
    distortion unexplained (a drift, a higher harmonic) fails. Returns (Q, I), each a Polynomial in volts.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time.size == voltage.size == current.size) or time.size < 8 * (degree + 1):
        raise ValueError("the drive has too few or unequal samples")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise ValueError("the drive has non-finite samples or falling time")
    span = float(np.max(np.abs(voltage)))
    if span <= 0:
        raise ValueError("the element was not driven")

    x = voltage / span
    rate = np.gradient(x, time)
    charge_columns = [k * x ** (k - 1) * rate for k in range(1, degree + 2)]
    current_columns = [x ** k for k in range(degree + 1)]
    basis = np.stack(charge_columns + current_columns, axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the drive cannot tell charge from current")

    # distortion: what a linear capacitance and conductance leave
    linear = basis[:, [0, degree + 1, degree + 2]]
    linear_fit, *_ = np.linalg.lstsq(linear, current, rcond=None)
    distortion = np.std(current - linear @ linear_fit)
    residual = np.std(current - basis @ coefficients)
    if residual > 0.1 * distortion and residual > 1e-4 * np.std(current):
        raise ValueError(f"the curves leave {residual:.3g} A of {distortion:.3g} A of distortion current")
    domain = [-span, span]
    charge = Polynomial(np.concatenate([[0.0], coefficients[:degree + 1]]), domain=domain, window=[-1, 1])
    return charge, Polynomial(coefficients[degree + 1:], domain=domain, window=[-1, 1])


def gate_node_period(amplitude, c_source, gate, points=512, frequency=1e3):
    """in, as its change from rest, over one period of a sine of amplitude at the open-circuit voltage.

    gate is the (charge, current) pair of fit_charge_current for everything on in. The source
    capacitance's current, Cs d(voc - v)/dt = dQ(v)/dt + I(v), is balanced harmonic by harmonic
    around the curves' linear parts. The source passes no DC, so in moves until I's mean is zero.
    """
    charge_curve, current_curve = gate
    c_node = charge_curve.deriv()(0.0)
    g_node = current_curve.deriv()(0.0)
    if c_node + c_source <= 0 or g_node <= 0:
        raise ValueError("the gate node's curves have no positive capacitance and conductance at rest")
    omega = 2 * math.pi * frequency * np.arange(points // 2 + 1)
    source = np.fft.rfft(amplitude * np.sin(2 * math.pi * np.arange(points) / points))
    linear = 1j * omega * (c_source + c_node) + g_node

    v = np.fft.irfft(1j * omega * c_source * source / linear, points)
    for _ in range(100):
        charge = np.fft.rfft(charge_curve(v) - c_node * v)
        current = np.fft.rfft(current_curve(v) - g_node * v)
        updated = np.fft.irfft((1j * omega * (c_source * source - charge) - current) / linear, points)
        change = np.max(np.abs(updated - v))
        v = updated
        if change < 1e-12 * max(amplitude, 1e-3):
            return v
    raise ValueError("the gate node did not converge on its curves")


def channel_period(amplitude, p, follower, ota, stack=None, gate=None, points=512):
    """out over one period of a sine of amplitude at the open-circuit voltage, from the large-signal curves.

    follower gives the change of bufout for a change of in. ota gives the change of out for a change of
    ref minus sum. stack, when given, is the (charge, current) pair of fit_charge_current for the
    feedback stack, and gate the same for the gate node (else in is the linear divider). Charge at the
    summing node, Cin dbufout + Cf dout + (Cin + Cf + Csum) dvd + q(dout + dvd) + the integral of
    i(dout + dvd) = 0, is solved sample by sample, where q and i are the stack's curves without their
    linear charge. The stack's mean current is left to the loop, which moves out's level until it is zero.
    """
    if gate is None:
        phase = 2 * math.pi * np.arange(points) / points
        divider = abs(input_divider(1e3, p["c_source"], p["c_node"], p["g_node"]))
        gate_node = divider * amplitude * np.sin(phase)
    else:
        gate_node = gate_node_period(amplitude, p["c_source"], gate, points)
    # Cin passes no DC, and the gate node's own shift would move out along the OTA's curve
    bufout = follower(gate_node)
    bufout -= np.mean(bufout)
    total = p["c_in"] + p["c_f"] + p["c_sum"]
    rest = ota(0.0)
    # The OTA's curve is a fit over its ramp alone, and outside it a second root was found at ff_1v32_85.
    low, high = max(-0.05, float(ota.domain[0])), min(0.05, float(ota.domain[1]))

    if stack is None:
        stack = (Polynomial([0.0]), Polynomial([0.0]))
    charge_curve, current_curve = stack
    linear_charge = charge_curve.deriv()(0.0)

    def balance(vd, charge):
        out = ota(vd) - rest
        across = out + vd
        return charge + p["c_f"] * out + total * vd + charge_curve(across) - linear_charge * across

    def solve(charges):
        vd = np.empty(points)
        for index, charge in enumerate(charges):
            if balance(low, charge) * balance(high, charge) > 0:
                raise ValueError("the OTA's transfer does not balance the summing node within its ramp")
            vd[index] = optimize.brentq(balance, low, high, args=(charge,), xtol=1e-15)
        return vd

    signal_charge = p["c_in"] * bufout
    vd = solve(signal_charge)

    harmonic = np.arange(points // 2 + 1)
    for _ in range(50):
        flow = np.fft.rfft(current_curve(ota(vd) - rest + vd))
        flow[0] = 0.0
        flow[1:] /= 1j * harmonic[1:] * 2 * math.pi * 1e3
        updated = solve(signal_charge + np.fft.irfft(flow, points))
        change = np.max(np.abs(ota(updated) - ota(vd)))
        vd = updated
        if change < 1e-9:
            return ota(vd) - rest
    raise ValueError("the stack's current did not converge at the summing node")


# Wake

def wake_trace(times_us, settle_count, p):
    """Output after enable for a settle count, NaN until the bias is up and out has reached its fast-settle level."""
    times_us = np.asarray(times_us, dtype=float)
    release = p["sync_us"] + settle_count
    ready = p["sync_us"] + max(p["bias_us"], p["follow_us"])
    tau_high_pass = p["c_f"] / p["g_stack"] * 1e6
    tau_loop = tau_loop_us(p)
    after = np.clip(times_us - release, 0, None)
    trace = np.where(
        times_us < release,
        p["release_before"],
        p["out_final"] + (p["release_after"] - p["out_final"]) * np.exp(-after / tau_high_pass)
        + (p["release_before"] - p["release_after"]) * np.exp(-after / tau_loop),
    )
    return np.where(times_us < ready, np.nan, trace)


def tau_loop_us(p):
    """Closed-loop time constant in audio, from the OTA's gain-bandwidth and the feedback factor."""
    beta = p["c_f"] / (p["c_in"] + p["c_f"] + p["c_sum"])
    return 1e6 / (2 * math.pi * p["open_loop_dc"] * p["open_loop_pole"] * beta)


def wake_us(settle_count, p, tolerance=0.02, end_us=1000.0, step_us=0.01):
    """Time after enable from which the gain is the audio gain and the output stays within tolerance
    of its level at end_us. The gain is there only once settle falls, so the count sets the floor."""
    times = np.arange(0.0, end_us + step_us / 2, step_us)
    trace = wake_trace(times, settle_count, p)
    outside = ~(np.abs(trace - trace[-1]) <= tolerance)
    if outside[-1]:
        raise ValueError("the output has no level at the end of the window")
    last = np.flatnonzero(outside)
    settled = float(times[last[-1] + 1]) if last.size else 0.0
    return max(settled, p["sync_us"] + settle_count)
