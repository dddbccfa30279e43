# Picquad behavioural model

import cmath
import math

import numpy as np

LO_FREQUENCY = 3.0e9
RF_FREQUENCY = 3.1e9
SECOND_TONE = 3.11e9
IF_FREQUENCY = 100e6
RECORD = 100e-9
SAMPLES_PER_LO_PERIOD = 128
SOURCE_RESISTANCE = 100.0
KNEE_SLOPE = 0.8
KNEE_MARGIN = 2
MIN_SWEEP_POINTS = 11
FIT_TOLERANCE = 2e-3
HEADROOM_LOSS = 0.01
COMPRESSION_ITERATIONS = 30
IF_BAND = 1.0e9
IF_SAMPLING = 24e9
DUTY_SAMPLES = 16384
NODE_SUBSTEPS = 2
NODE_PREROLL = 0.1


class ModelError(Exception):
    pass


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise ModelError(f"cannot take the level of {ratio}")
    return 20.0 * math.log10(ratio)


def dbm_to_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    """Peak voltage of a sine of this power into the resistance."""
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def check_sweep(x, y, name, symmetric=False):
    """Refuse a sweep that is short, unordered, not finite or lopsided."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ModelError(f"{name}: the sweep and its values differ in shape")
    if len(x) < MIN_SWEEP_POINTS:
        raise ModelError(f"{name}: {len(x)} points, fewer than {MIN_SWEEP_POINTS}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise ModelError(f"{name}: the sweep holds a value that is not a number")
    if not (np.diff(x) > 0).all():
        raise ModelError(f"{name}: the sweep does not rise steadily")
    if symmetric and not np.allclose(x, -x[::-1], atol=1e-9 * max(1.0, abs(x).max())):
        raise ModelError(f"{name}: the sweep is not symmetric about zero")
    return x, y


# Pair transfer

class KneeFit:
    """A smooth transfer up to a sharp knee, and the sweep itself beyond it.

    A transistor that cuts off bends the curve so sharply that no polynomial
    holds across the knee, so a polynomial is fitted only inside it (where
    the slope stays above KNEE_SLOPE of its value at zero) and the sweep is
    interpolated outside.
    """

    def __init__(self, voltage, values, name, degree=7, odd=True):
        centre = len(voltage) // 2
        if abs(voltage[centre]) > 1e-9 * max(1.0, abs(voltage).max()):
            raise ModelError(f"{name}: the sweep has no point at zero")
        slope = np.gradient(values, voltage)
        if slope[centre] == 0:
            raise ModelError(f"{name}: no slope at zero")

        # Find the knee on either side
        weak = np.abs(slope) < KNEE_SLOPE * abs(slope[centre])
        above = np.nonzero(weak[centre:])[0]
        below = np.nonzero(weak[:centre + 1][::-1])[0]
        last = centre + (above[0] - KNEE_MARGIN if len(above) else len(voltage) - 1 - centre)
        first = centre - (below[0] - KNEE_MARGIN if len(below) else centre)
        if odd:
            reach = min(last - centre, centre - first)
            first, last = centre - reach, centre + reach
        if min(last - centre, centre - first) < MIN_SWEEP_POINTS // 2:
            raise ModelError(f"{name}: a knee near zero leaves too few points to fit")
        inside = slice(first, last + 1)

        # Fit inside the knee
        powers = np.arange(1, degree + 1, 2) if odd else np.arange(0, degree + 1)
        basis = voltage[inside, None] ** powers[None, :]
        coefficients, *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
        residual = np.abs(basis @ coefficients - values[inside]).max()
        if residual > FIT_TOLERANCE * np.abs(values[inside]).max():
            raise ModelError(f"{name}: the fit misses the sweep by {residual:.3g} inside the knee")
        self.name = name
        self.voltage = voltage
        self.values = values
        self.low = float(voltage[first])
        self.high = float(voltage[last])
        self.powers = powers
        self.coefficients = coefficients
        self.span = float(min(-voltage[0], voltage[-1]))
        self.slope = float(coefficients[list(powers).index(1)])

    def __call__(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        if np.abs(voltage).max(initial=0.0) > self.span * (1 + 1e-9):
            raise ModelError(f"{self.name}: {np.abs(voltage).max():.3g} V lies beyond the sweep's {self.span:.3g} V")
        polynomial = sum(c * voltage ** p for c, p in zip(self.coefficients, self.powers))
        inside = (voltage >= self.low) & (voltage <= self.high)
        return np.where(inside, polynomial, np.interp(voltage, self.voltage, self.values))


class PairTransfer(KneeFit):
    """Differential output current f(v) against differential gate voltage.

    It is the halved difference of two sweeps with the LO held at either
    plateau, so the quad's and the outputs' offsets cancel, and its odd
    part. The quad side that carries less cuts off at the knee.
    """

    def __init__(self, voltage, current_positive, current_negative):
        voltage, current_positive = check_sweep(voltage, current_positive, "pair transfer", symmetric=True)
        _, current_negative = check_sweep(voltage, current_negative, "pair transfer, other LO polarity")
        difference = (current_positive - current_negative) / 2.0
        odd = (difference - difference[::-1]) / 2.0
        super().__init__(voltage, odd, "pair transfer")
        self.knee = self.high


# Quad source nodes

class SmoothFit:
    """A polynomial through a sweep over the span that small signals use, and the sweep beyond it.

    Interpolating a sweep bends the curve at every point, which third-order
    products at low levels would read, so a polynomial holds inside the span.
    """

    def __init__(self, x, y, low, high, name, degree=7):
        inside = (x >= low - 1e-12) & (x <= high + 1e-12)
        if np.count_nonzero(inside) < degree + 4:
            raise ModelError(f"{name}: {np.count_nonzero(inside)} points from {low:.4g} to {high:.4g}, too few to fit")
        self.centre = (low + high) / 2.0
        self.half = (high - low) / 2.0
        self.coefficients = np.polyfit((x[inside] - self.centre) / self.half, y[inside], degree)
        residual = np.abs(np.polyval(self.coefficients, (x[inside] - self.centre) / self.half) - y[inside]).max()
        swing = max(np.ptp(y[inside]), 1e-9 * np.abs(y[inside]).max())
        if not swing > 0 or residual > FIT_TOLERANCE * swing:
            raise ModelError(f"{name}: the fit misses the sweep by {residual:.3g} of a {swing:.3g} swing")
        self.derivative = np.polyder(self.coefficients)
        self.x = x
        self.y = y
        self.gradient = np.gradient(y, x)
        self.low = low
        self.high = high
        self.name = name

    def inside(self, x):
        return (x >= self.low) & (x <= self.high)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        return np.where(self.inside(x), np.polyval(self.coefficients, (x - self.centre) / self.half),
                        np.interp(x, self.x, self.y))

    def slope(self, x):
        x = np.asarray(x, dtype=float)
        return np.where(self.inside(x), np.polyval(self.derivative, (x - self.centre) / self.half) / self.half,
                        np.interp(x, self.x, self.gradient))


class SourceNode:
    """The quad's source node of each side, where the pair's RF current meets the quad.

    A side's node voltage V follows C dV/dt = P(v) - l(V). The node's DC load
    l(V), the current that the quad, the pair and the bleed take from the node
    at V, comes from a sweep with the node forced. P(v) is the current that
    holds the node where the pair sweep found it at a differential gate
    voltage v, so at DC V settles there. The quad passes W(V), its
    conducting device's current less the other's, to the outputs, and the
    differential output is W(V+) - W(V-), which at DC is the pair transfer.
    As the quad's current moves with the signal, so does the node's
    conductance l'(V), and with it the pole against C: this is the third
    order that the DC sweeps alone miss at 3 GHz.
    """

    def __init__(self, node_voltage, load, passed, gate_voltage, gate_node, capacitance, knee):
        node_voltage, load = check_sweep(node_voltage, load, "source node load")
        _, passed = check_sweep(node_voltage, passed, "source node output")
        gate_voltage, gate_node = check_sweep(gate_voltage, gate_node, "source node against the gates",
                                              symmetric=True)
        if not capacitance >= 0 or not math.isfinite(capacitance):
            raise ModelError(f"source node: the capacitance is {capacitance}")
        if not (np.diff(load) > 0).all():
            raise ModelError("source node: the load does not rise steadily with the node voltage")
        if gate_node.min() < node_voltage[0] or gate_node.max() > node_voltage[-1]:
            raise ModelError(f"source node: the pair sweep reaches {gate_node.min():.3g} to {gate_node.max():.3g} V, "
                             f"beyond the node sweep")
        if not 0 < knee <= gate_voltage[-1]:
            raise ModelError(f"source node: the knee at {knee} V lies outside the gate sweep")

        # Rest voltage, where the node takes no current
        self.rest = float(np.interp(0.0, load, node_voltage))
        passed = passed - np.interp(self.rest, node_voltage, passed)

        # Fit the node over the voltages that the pair reaches inside its knee
        reach = np.interp([-knee, knee], gate_voltage, gate_node)
        low, high = reach.min(), reach.max()
        self.load = SmoothFit(node_voltage, load, low, high, "source node load")
        self.passed = SmoothFit(node_voltage, passed, low, high, "source node output")
        push = np.interp(gate_node, node_voltage, load)
        self.push = SmoothFit(gate_voltage, push, -knee, knee, "pair push")
        self.voltage = SmoothFit(gate_voltage, gate_node, -knee, knee, "source node against the gates")
        self.capacitance = float(capacitance)
        self.conductance = float(self.load.slope(self.rest))
        if not self.conductance > 0:
            raise ModelError(f"source node: the conductance at rest is {self.conductance}")
        self.span = float(min(-gate_voltage[0], gate_voltage[-1]))
        self.node_voltage = node_voltage

    def pole(self, frequency):
        """Small-signal pole of the node's capacitance against its conductance at rest."""
        return 1.0 / (1.0 + 2j * np.pi * np.asarray(frequency, dtype=float) * self.capacitance / self.conductance)

    def static(self, gates):
        """Differential output current when the node sits where the pair sweep found it."""
        gates = np.asarray(gates, dtype=float)
        return self.passed(self.voltage(gates)) - self.passed(self.voltage(-gates))

    def respond(self, gates, step, substeps=NODE_SUBSTEPS):
        """Differential current that the quad passes, for rows of gate voltage over one periodic record.

        The node equation is integrated by Runge-Kutta on every substeps-th
        sample, with the pair's push at the samples between, after a
        pre-roll of NODE_PREROLL of the record's end so that it is periodic.
        """
        gates = np.atleast_2d(np.asarray(gates, dtype=float))
        if np.abs(gates).max(initial=0.0) > self.span * (1 + 1e-9):
            raise ModelError(f"source node: {np.abs(gates).max():.3g} V lies beyond the pair sweep's {self.span:.3g} V")
        count = gates.shape[-1]
        if count % substeps:
            raise ModelError(f"source node: {count} samples are not a whole number of {substeps}-sample steps")
        if self.capacitance == 0:
            return self.static(gates)
        push = np.stack([self.push(gates), self.push(-gates)], axis=-1)

        # Integrate from the rest voltage through the pre-roll and the record
        coarse = count // substeps
        dt = step * substeps
        capacitance = self.capacitance
        preroll = int(round(NODE_PREROLL * coarse))
        first = gates[:, (coarse - preroll) * substeps]
        voltage = np.stack([self.voltage(first), self.voltage(-first)], axis=-1)
        states = np.empty(gates.shape[:-1] + (coarse, 2))
        for index in list(range(coarse - preroll, coarse)) + list(range(coarse)):
            here = index * substeps
            start = push[:, here, :]
            middle = push[:, here + substeps // 2, :]
            end = push[:, (here + substeps) % count, :]
            k1 = (start - self.load(voltage)) / capacitance
            k2 = (middle - self.load(voltage + dt / 2 * k1)) / capacitance
            k3 = (middle - self.load(voltage + dt / 2 * k2)) / capacitance
            k4 = (end - self.load(voltage + dt * k3)) / capacitance
            voltage = voltage + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            states[:, (index + 1) % coarse, :] = voltage
        if not np.isfinite(states).all():
            raise ModelError("source node: the node equation ran away")

        # Return to the record's samples through the spectrum
        current = self.passed(states[..., 0]) - self.passed(states[..., 1])
        spectrum = np.fft.rfft(current, axis=-1) * substeps
        full = np.zeros(gates.shape[:-1] + (count // 2 + 1,), dtype=complex)
        full[..., :spectrum.shape[-1]] = spectrum
        return np.fft.irfft(full, count, axis=-1)


# Quad commutation and output conductance

class Commutation:
    """Share s(v) of the pair's signal current steered to the outputs."""

    def __init__(self, lo_voltage, current_plus, current_minus, probe, slope):
        lo_voltage, current_plus = check_sweep(lo_voltage, current_plus, "commutation")
        _, current_minus = check_sweep(lo_voltage, current_minus, "commutation, negative probe")
        if not probe > 0 or slope == 0:
            raise ModelError("commutation: needs a positive probe and a pair slope")
        self.voltage = lo_voltage
        self.share = (current_plus - current_minus) / (2.0 * probe * slope)
        ends = self.share[0], self.share[-1]
        if not (ends[0] < -0.5 and ends[1] > 0.5):
            raise ModelError(f"commutation: the share runs from {ends[0]:.3g} to {ends[1]:.3g}, not from -1 to 1")

    def __call__(self, lo_voltage):
        return interpolate(self.voltage, self.share, lo_voltage, "commutation")


class OutputConductance:
    """Conductance G(v) at each core output, loads included, against the LO."""

    def __init__(self, lo_voltage, resistance):
        lo_voltage, resistance = check_sweep(lo_voltage, resistance, "output conductance")
        if not (resistance > 0).all():
            raise ModelError("output conductance: a resistance is not positive")
        self.voltage = lo_voltage
        self.conductance = 1.0 / resistance

    def __call__(self, lo_voltage):
        return interpolate(self.voltage, self.conductance, lo_voltage, "output conductance")


def interpolate(x, y, at, name):
    at = np.asarray(at, dtype=float)
    if at.min(initial=x[0]) < x[0] - 1e-12 or at.max(initial=x[-1]) > x[-1] + 1e-12:
        raise ModelError(f"{name}: {at.min():.3g} to {at.max():.3g} V lies beyond the sweep")
    return np.interp(at, x, y)


# LO at the quad gates

def driver_harmonics(count, amplitude=0.4, edge=50e-12, frequency=LO_FREQUENCY):
    """Cosine coefficients of the differential LO driver, centred on its high plateau.

    The driver is a trapezoid from -amplitude to +amplitude with equal high
    and low times and straight edges. Only odd harmonics are present.
    """
    period = 1.0 / frequency
    high = period / 2.0 - edge
    samples = 4096
    time = (np.arange(samples) / samples - 0.5) * period
    distance = np.abs(time)
    wave = np.where(distance <= high / 2, amplitude,
                    np.where(distance >= high / 2 + edge, -amplitude,
                             amplitude - 2 * amplitude * (distance - high / 2) / edge))
    spectrum = np.fft.rfft(np.fft.ifftshift(wave)) * 2.0 / samples
    return {n: float(spectrum[n].real) for n in range(1, count + 1, 2)}


def lo_waveform(transfer, harmonics, time, frequency=LO_FREQUENCY):
    """Differential LO at the quad gates: each driver harmonic through the LO path."""
    wave = np.zeros_like(time)
    for n, coefficient in harmonics.items():
        if n not in transfer:
            raise ModelError(f"the LO path has no transfer at harmonic {n}")
        wave += coefficient * np.real(transfer[n] * np.exp(2j * np.pi * n * frequency * time))
    return wave


def lo_at_gates(transfer, record=RECORD, amplitude=0.4):
    """Time and differential LO at the quad gates over a record of whole LO periods."""
    periods = int(round(record * LO_FREQUENCY))
    count = periods * SAMPLES_PER_LO_PERIOD
    time = np.arange(count) / count * record
    return time, lo_waveform(transfer, driver_harmonics(max(transfer), amplitude), time)


def plateau(wave):
    """Mean of the LO over its high half, where it holds one quad device on."""
    high = wave[wave > 0]
    if not len(high):
        raise ModelError("the LO at the quad gates never rises above zero")
    return float(np.mean(high))


def fourier(time, values, frequency):
    """Complex amplitude c of the component Re(c exp(j w t)), over whole periods of uniform samples."""
    return 2.0 / len(time) * np.sum(values * np.exp(-2j * np.pi * frequency * time))


# Lowpass and buffer

class Lowpass:
    """The loads with C1 at the core outputs, then R2 and C2 at the buffer gates."""

    def __init__(self, conductance, output_capacitance, series_resistance, gate_capacitance):
        for name, value in (("conductance", conductance), ("C1", output_capacitance),
                            ("R2", series_resistance), ("C2", gate_capacitance)):
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"lowpass: {name} is {value}")
        self.conductance = conductance
        self.output_capacitance = output_capacitance
        self.series_resistance = series_resistance
        self.gate_capacitance = gate_capacitance

    def transimpedance(self, frequency):
        """Buffer gate voltage over the current into one core output."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        second = 1.0 + s * self.gate_capacitance * self.series_resistance
        return 1.0 / (second * (self.conductance + s * self.output_capacitance) + s * self.gate_capacitance)

    def shape(self, frequency):
        """Transimpedance against its DC value."""
        return self.transimpedance(frequency) * self.conductance


class Buffer(KneeFit):
    """Follower pair: DC transfer of the differential gate voltage and one output pole."""

    def __init__(self, voltage, output, pole):
        voltage, output = check_sweep(voltage, output, "buffer", symmetric=True)
        if not pole > 0:
            raise ModelError(f"buffer: the pole is at {pole} Hz")
        centre = len(voltage) // 2
        super().__init__(voltage, output - output[centre], "buffer", odd=False)
        self.gain = self.slope
        self.pole = pole

    def response(self, frequency):
        return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / self.pole)


class Headroom:
    """Current that a core output can still draw as it swings down at the LO plateau.

    The share h(V) of the standing current stays at 1 until the conducting
    quad device has left saturation and lost HEADROOM_LOSS of its current,
    and follows the sweep below that. Its slope near the operating voltage,
    the output conductance that G already holds, is taken out first.
    """

    def __init__(self, voltage, current, operating_voltage, fit_span=0.05):
        voltage, current = check_sweep(voltage, current, "headroom")
        if not voltage[0] < operating_voltage <= voltage[-1] + 1e-9:
            raise ModelError("headroom: the sweep does not reach the operating voltage")
        standing = float(np.interp(operating_voltage, voltage, current))
        if not standing > 0:
            raise ModelError(f"headroom: the standing current is {standing} A")
        near = (voltage >= operating_voltage - fit_span) & (voltage <= operating_voltage + 1e-9)
        if np.count_nonzero(near) < 3:
            raise ModelError("headroom: too few points near the operating voltage")
        slope = np.polyfit(voltage[near], current[near], 1)[0]
        share = (current - slope * (voltage - operating_voltage)) / standing
        self.voltage = voltage
        self.share = np.minimum(share / (1.0 - HEADROOM_LOSS), 1.0)
        self.operating_voltage = operating_voltage
        self.standing = standing
        below = np.nonzero((self.share < 1.0) & (voltage < operating_voltage))[0]
        if not len(below):
            raise ModelError("headroom: the sweep never leaves saturation")
        self.swing = operating_voltage - voltage[below[-1]]

    def __call__(self, voltage):
        return np.interp(voltage, self.voltage, self.share, left=self.share[0], right=1.0)

    def settle(self, current, resistance, iterations=60):
        """Output voltage where the drawn current h(V) (I + i) meets the load line."""
        low = np.full_like(current, self.voltage[0] - 1.0)
        high = np.full_like(current, self.operating_voltage + 1.0)
        for _ in range(iterations):
            middle = (low + high) / 2.0
            drawn = self(middle) * (self.standing + current)
            error = middle - self.operating_voltage + resistance * (drawn - self.standing)
            high = np.where(error > 0, middle, high)
            low = np.where(error > 0, low, middle)
        return (low + high) / 2.0


# Mixer

class Mixer:
    """Conversion gain = input divider x pair slope x first Fourier coefficient
    of s(v_LO(t)) / 2 x quad-source pole x lowpass x buffer.

    Large signals take the pair and the quad-source pole together through
    the source node's equation, then the commutation, the headroom, the
    outputs' compression with the LO running, the lowpass and the buffer.
    """

    def __init__(self, divider, divider_source, pair, commutation, conductance, lo_transfer,
                 node, load_conductance, lowpass_elements, buffer, headroom,
                 lo_amplitude=0.4, dynamic=None, output_resistance=None, compression=0.0):
        self.divider = divider
        self.divider_source = divider_source
        self.pair = pair
        self.commutation = commutation
        self.conductance = conductance
        self.node = node
        self.load_conductance = load_conductance
        self.buffer = buffer
        self.headroom = headroom
        if not load_conductance > 0:
            raise ModelError("the loads have no valid value")

        # LO at the quad gates over one record
        self.time, self.lo = lo_at_gates(lo_transfer, amplitude=lo_amplitude)
        self.share = commutation(self.lo)
        period = slice(0, SAMPLES_PER_LO_PERIOD)
        self.lo_fundamental = fourier(self.time[period], self.share[period], LO_FREQUENCY)
        self.average_conductance = float(np.mean(conductance(self.lo[period])))
        self.plateau = plateau(self.lo[period])

        # Duty error against a threshold offset between the two devices of a side
        # A fine grid resolves the crossings, which a sharp switch makes in
        # less than one sample of the record.
        fine = np.arange(DUTY_SAMPLES) / (DUTY_SAMPLES * LO_FREQUENCY)
        lo_fine = lo_waveform(lo_transfer, driver_harmonics(max(lo_transfer), lo_amplitude), fine)
        step = 1e-4
        shifted = [np.mean(commutation(lo_fine + sign * step)) for sign in (1, -1)]
        self.duty_slope = abs(shifted[0] - shifted[1]) / (2 * step)

        # Lowpass with the loads shunted by the quad
        # The average of G(v) over the cycle misses the outputs' ripple at
        # twice the LO, which takes the conducting device into triode at the
        # LO peak, so a measured resistance with the LO running replaces it.
        self.output_conductance = self.average_conductance
        if output_resistance is not None:
            if not output_resistance > 0 or not math.isfinite(output_resistance):
                raise ModelError(f"the output resistance is {output_resistance}")
            self.output_conductance = 1.0 / output_resistance
        self.lowpass = Lowpass(self.output_conductance, *lowpass_elements)

        # Outputs' compression with the LO running, k in V = R i (1 + k V^2)
        if not math.isfinite(compression):
            raise ModelError(f"the outputs' compression is {compression}")
        self.compression = compression

        # Quad's RF path at the LO frequency against the frozen quad-source pole
        # The quad's source node does not follow the LO quasi-statically, so a
        # measured conversion at the LO frequency replaces the pole's value
        # there, and the pole keeps only its shape in frequency.
        self.correction = 1.0 + 0j
        if dynamic is not None:
            static = self.pair.slope * np.conj(self.lo_fundamental)
            if not abs(dynamic) > 0 or not abs(static) > 0:
                raise ModelError("the dynamic conversion or the static one is zero")
            self.correction = complex(dynamic / static) / self.source_pole(LO_FREQUENCY)

    def source_pole(self, frequency):
        return self.node.pole(frequency)

    def rf_path(self, frequency):
        """Quad-source pole, scaled to the measured conversion at the LO frequency."""
        return self.source_pole(frequency) * self.correction

    def conversion(self):
        """IF current over RF current for a commutating switch: 2/pi when ideal."""
        return abs(self.lo_fundamental) / 2.0

    def chain(self):
        """Terms of the conversion gain in dB, from the input pins to the buffer output."""
        load = 1.0 / self.load_conductance
        terms = {
            "input_divider_db": db(abs(self.divider(RF_FREQUENCY))),
            "core_db": db(2.0 / math.pi * abs(self.pair.slope) * load),
            "commutation_db": db(self.conversion() / (2.0 / math.pi)),
            "quad_output_db": db(self.load_conductance / self.output_conductance),
            "quad_source_db": db(abs(self.rf_path(RF_FREQUENCY))),
            "lowpass_db": db(abs(self.lowpass.shape(IF_FREQUENCY))),
            "buffer_db": db(abs(self.buffer.gain)),
            "buffer_pole_db": db(abs(self.buffer.response(IF_FREQUENCY))),
        }
        return terms

    def gain_db(self):
        return sum(self.chain().values())

    def skew_deg(self, frequency=LO_FREQUENCY):
        """RF-to-LO skew, positive where the RF path lags, with both in phase at their sources."""
        rf = self.divider_source(frequency) * self.rf_path(frequency)
        return math.degrees(cmath.phase(self.lo_fundamental / rf))

    def outputs(self, tone_sets):
        """Differential buffer output for sets of RF tones [(frequency, peak volts at the pins)].

        Returns, for each set, the complex amplitude at each frequency of the
        record's bins (a function of frequency), from the full nonlinear path.
        """
        time = self.time
        step = time[1] - time[0]
        frequencies = np.fft.rfftfreq(len(time), step)

        # Gate voltage through the input divider
        gates = np.zeros((len(tone_sets), len(time)))
        for row, tones in enumerate(tone_sets):
            for frequency, amplitude in tones:
                if abs(frequency * RECORD - round(frequency * RECORD)) > 1e-6:
                    raise ModelError(f"{frequency:.6g} Hz does not fall on a bin of the record")
                gates[row] += amplitude * np.real(self.divider(frequency) * np.exp(2j * np.pi * frequency * time))

        # Pair current through the quad-source node, scaled to the measured conversion
        current = np.fft.rfft(self.node.respond(gates, step), axis=-1) * self.correction

        # Commutate and keep the IF band on a shorter record
        commutated = np.fft.rfft(self.share * np.fft.irfft(current, len(time), axis=-1), axis=-1)
        short = 2 * int(round(IF_SAMPLING * RECORD / 2))
        kept = int(IF_BAND * RECORD)
        band = np.zeros((len(tone_sets), short // 2 + 1), dtype=complex)
        band[:, :kept + 1] = commutated[:, :kept + 1] * short / len(time)
        signal = np.fft.irfft(band, short, axis=-1)
        frequencies = np.fft.rfftfreq(short, RECORD / short)

        # Swing the outputs against their headroom
        resistance = 1.0 / self.output_conductance
        positive = self.headroom.settle(signal / 2.0, resistance)
        negative = self.headroom.settle(-signal / 2.0, resistance)
        core = np.fft.rfft(self.compress(negative - positive), axis=-1)

        # Lowpass shape and buffer
        core *= self.lowpass.shape(frequencies)
        gates_out = np.fft.irfft(core, short, axis=-1)
        output = np.fft.rfft(self.buffer(gates_out), axis=-1)
        output *= self.buffer.response(frequencies)
        amplitudes = output * 2.0 / short
        return [lambda frequency, row=row: amplitudes[row, int(round(frequency * RECORD))]
                for row in range(len(tone_sets))]

    def output(self, tones):
        """Differential buffer output for one set of RF tones."""
        return self.outputs([tones])[0]

    def compress(self, voltage):
        """Differential output voltage V = V0 (1 + k V^2) for the uncompressed V0, by fixed point."""
        if self.compression == 0:
            return voltage
        compressed = voltage
        for _ in range(COMPRESSION_ITERATIONS):
            previous = compressed
            compressed = voltage * (1.0 + self.compression * np.clip(compressed, -1e3, 1e3) ** 2)
            if np.abs(compressed - previous).max(initial=0.0) <= 1e-9:
                return compressed
        raise ModelError(f"the outputs' compression does not settle at {np.abs(voltage).max():.3g} V")

    def single_tone(self, levels_dbm):
        """Output fundamental in dBm (at 100 ohm) against the RF level."""
        amplitudes = [dbm_to_amplitude(level) for level in levels_dbm]
        for amplitude in amplitudes:
            self.check_range(amplitude)
        spectra = self.outputs([[(RF_FREQUENCY, amplitude)] for amplitude in amplitudes])
        return np.array([amplitude_dbm(abs(spectrum(IF_FREQUENCY))) for spectrum in spectra])

    def two_tone(self, levels_dbm):
        """Fundamental and the lower and upper third-order products in dBm, per tone level."""
        amplitudes = [dbm_to_amplitude(level) for level in levels_dbm]
        for amplitude in amplitudes:
            self.check_range(2 * amplitude)
        spectra = self.outputs([[(RF_FREQUENCY, amplitude), (SECOND_TONE, amplitude)] for amplitude in amplitudes])
        lower_if = 2 * RF_FREQUENCY - SECOND_TONE - LO_FREQUENCY
        upper_if = 2 * SECOND_TONE - RF_FREQUENCY - LO_FREQUENCY
        fundamental = [amplitude_dbm(abs(spectrum(IF_FREQUENCY))) for spectrum in spectra]
        lower = [amplitude_dbm(abs(spectrum(lower_if))) for spectrum in spectra]
        upper = [amplitude_dbm(abs(spectrum(upper_if))) for spectrum in spectra]
        return np.array(fundamental), np.array(lower), np.array(upper)

    def p1db_dbm(self, start=-30.0, step=0.5):
        """Single-tone input 1 dB compression point, over levels up to the input range."""
        levels = np.arange(start, self.input_range_dbm(1), step)
        output = self.single_tone(levels)
        return compression_point(*stop_at_bend(levels, output))

    def iip3_dbm(self, start=-50.0, step=1.0):
        """Two-tone intercept, the worse of the two products, over levels up to past the bend."""
        levels = np.arange(start, self.input_range_dbm(2), step)
        fundamental, lower, upper = self.two_tone(levels)
        kept, _ = stop_at_bend(levels, fundamental)
        count = len(kept)
        return worst_intercept(levels[:count], fundamental[:count], lower[:count], upper[:count])

    def check_range(self, peak):
        if peak * abs(self.divider(RF_FREQUENCY)) > self.pair.span:
            raise ModelError(f"a {peak:.3g} V input peak drives the gates beyond the pair sweep")

    def input_range_dbm(self, tones):
        """Highest level a tone that keeps the gates within the pair sweep."""
        peak = self.pair.span / abs(self.divider(RF_FREQUENCY)) / (2 * tones)
        return 10.0 * math.log10(peak ** 2 / (2.0 * SOURCE_RESISTANCE) / 1e-3)


def stop_at_bend(levels_dbm, output_dbm, drop_db=1.5):
    """The levels up to the first where the gain has fallen drop_db from that of the lowest."""
    levels = np.asarray(levels_dbm, dtype=float)
    output = np.asarray(output_dbm, dtype=float)
    gain = output - levels
    fallen = np.nonzero(gain < gain[0] - drop_db)[0]
    count = fallen[0] + 1 if len(fallen) else len(levels)
    return levels[:count], output[:count]


def amplitude_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    if not amplitude > 0:
        return -math.inf
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


# Compression and intercept

def compression_point(levels_dbm, output_dbm, loss_db=1.0):
    """Input level where the gain has fallen by loss_db from that of the lowest level."""
    levels, output = check_sweep(levels_dbm, output_dbm, "compression")
    gain = output - levels
    small = gain[0]
    below = np.nonzero(gain <= small - loss_db)[0]
    if not len(below):
        raise ModelError(f"the gain falls only {small - gain.min():.2f} dB over the levels")
    index = below[0]
    if index == 0:
        raise ModelError("the lowest level is already compressed")
    x0, x1 = levels[index - 1], levels[index]
    y0, y1 = gain[index - 1] - small + loss_db, gain[index] - small + loss_db
    return float(x0 + (x1 - x0) * y0 / (y0 - y1))


def intercept(levels_dbm, fundamental_dbm, product_dbm, margin_db=10.0, bend_db=1.0):
    """Input-referred third-order intercept of one product.

    The lines of slope 1 and 3 are drawn through the levels at least
    margin_db below the bend, the first level where the fundamental has
    compressed or the product has left its slope-3 line by bend_db.
    """
    levels, fundamental = check_sweep(levels_dbm, fundamental_dbm, "intercept, fundamental")
    _, product = check_sweep(levels, product_dbm, "intercept, product")
    gain = fundamental - levels
    product_line = product - 3.0 * levels
    bent = np.nonzero((gain < gain[0] - bend_db) | (np.abs(product_line - product_line[0]) > bend_db))[0]
    bend = levels[bent[0]] if len(bent) else levels[-1]
    usable = levels <= bend - margin_db
    if np.count_nonzero(usable) < 2:
        raise ModelError(f"fewer than two levels lie {margin_db} dB below the bend at {bend:.1f} dBm")

    # Check the slopes over the usable levels
    slopes = np.polyfit(levels[usable], fundamental[usable], 1)[0], np.polyfit(levels[usable], product[usable], 1)[0]
    if abs(slopes[0] - 1.0) > 0.05 or abs(slopes[1] - 3.0) > 0.15:
        raise ModelError(f"the lines below the bend have slopes {slopes[0]:.2f} and {slopes[1]:.2f}, not 1 and 3")

    # Meet the lines
    first = np.mean(gain[usable])
    third = np.mean(product_line[usable])
    return float((first - third) / 2.0), float(bend)


def worst_intercept(levels_dbm, fundamental_dbm, lower_dbm, upper_dbm):
    """The lower intercept of the two third-order products."""
    return min(intercept(levels_dbm, fundamental_dbm, lower_dbm)[0],
               intercept(levels_dbm, fundamental_dbm, upper_dbm)[0])


# Offset

def offset_sigma(load_drop, load_sigma, load_share, standing_current, duty_slope, quad_sigma,
                 imbalance_sigma, output_resistance, buffer_gain, follower_sigma, sink_sigma, sink_gain):
    """Sigma of the differential output offset and its parts, in volts.

    Every sigma is that of one device of a matched pair. The loads and the
    buffer reach the output directly. The quad's threshold spread moves its
    crossings against the LO slope, so each side's standing current is split
    unevenly, and the current imbalance between the sides (pair and bleed)
    reaches DC only through that duty error.
    """
    pair = math.sqrt(2.0)
    duty_sigma = duty_slope * pair * quad_sigma
    parts = {
        "loads": pair * load_drop * load_sigma * load_share * buffer_gain,
        "quad_duty": pair * standing_current * duty_sigma * output_resistance * buffer_gain,
        "imbalance": imbalance_sigma * duty_sigma * output_resistance * buffer_gain,
        "followers": pair * follower_sigma * buffer_gain,
        "sinks": pair * sink_sigma * sink_gain,
    }
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts
