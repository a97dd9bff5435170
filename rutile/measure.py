# rutile_lna measurement equations

import numpy as np

# set physical constants and references
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHMS = 50.0
EMF_VOLTS = 1.0
PORT1_OHMS = 50.0
PORT2_OHMS = 100.0

# set frequency ranges in Hz
BAND = (170e6, 900e6)
LBAND = (170e6, 1.5e9)
SPARAM_SPAN = (10e6, 10e9)
MID_BAND_HZ = 500e6
TWO_TONES_HZ = (490e6, 510e6)

# limit what a file may hold
EDGE_TOLERANCE = 1e-6
SPOT_TOLERANCE = 1e-3
GRID_TOLERANCE = 1e-3
MIN_SWEEP_POINTS = 10
MIN_WINDOW_POINTS = 10
MIN_SAMPLES_PER_PERIOD = 8

# size the transient windows
TONE_WINDOW_S = 20e-9
MIN_PERIODS = 5
SETTLE_WINDOW_S = 0.5e-6
SETTLE_FRACTION = 0.01
STEP_TIME_S = 100e-9
STEP_BEFORE_S = 50e-9
STEP_FINAL_S = 100e-9
MIN_STEP_VOLTS = 1e-4
SLEEP_WINDOW_S = 5e-6


class MeasureError(ValueError):
    pass


def db20(x):
    return 20.0 * np.log10(np.abs(x))


def db10(x):
    return 10.0 * np.log10(x)


def wrap_degrees(angle):
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def format_hz(freq):
    return f"{freq / 1e6:g} MHz"


# pick values over a band

def band_mask(freq, band, minimum=MIN_SWEEP_POINTS):
    low, high = band
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or freq.min() > low * (1 + EDGE_TOLERANCE) or freq.max() < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"sweep does not cover {format_hz(low)} to {format_hz(high)}")
    mask = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(mask) < minimum:
        raise MeasureError(
            f"only {np.count_nonzero(mask)} points from {format_hz(low)} to {format_hz(high)}, need {minimum}")
    return mask


def band_worst(freq, values, band, pick):
    """Greatest (pick='max') or least (pick='min') value over a band, with its frequency."""
    mask = band_mask(freq, band)
    inside = np.asarray(values, dtype=float)[mask]
    index = np.argmax(inside) if pick == "max" else np.argmin(inside)
    return float(inside[index]), float(np.asarray(freq)[mask][index])


def spot(freq, values, target):
    freq = np.asarray(freq, dtype=float)
    error = np.abs(freq - target)
    index = int(np.argmin(error))
    if error[index] > SPOT_TOLERANCE * target:
        raise MeasureError(f"no point within {SPOT_TOLERANCE:.1%} of {format_hz(target)}")
    return np.asarray(values)[index]


# derive the small-signal response

def differential(outp, outn):
    return np.asarray(outp) - np.asarray(outn)


def s11_from_port(v_port, emf=EMF_VOLTS):
    return 2.0 * np.asarray(v_port) / emf - 1.0


def imbalance_db(outp, outn):
    return np.abs(db20(outp) - db20(outn))


def phase_error_deg(outp, outn):
    """Signed departure from antiphase, in (-180, 180] degrees."""
    difference = np.angle(outp, deg=True) - np.angle(outn, deg=True) - 180.0
    return wrap_degrees(difference)


# convert input noise

def noise_factor(inoise):
    """F from input noise referred to the EMF, with the source resistor noiseless in the simulation.

    The source's own noise is taken at 290 K here, because ngspice 45 evaluates a resistor's
    instance temp=T at T plus TNOM and so cannot hold the source at 290 K at every corner.
    """
    return 1.0 + np.asarray(inoise, dtype=float) ** 2 / (4.0 * BOLTZMANN * T0_KELVIN * SOURCE_OHMS)


def noise_figure_db(inoise):
    return db10(noise_factor(inoise))


# check grids and extract tones

def check_uniform(time, minimum=MIN_WINDOW_POINTS):
    time = np.asarray(time, dtype=float)
    if time.size < minimum:
        raise MeasureError(f"only {time.size} time points, need {minimum}")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > GRID_TOLERANCE * step:
        raise MeasureError("time grid is not uniform")
    return step


def tone_window(time, freq=MID_BAND_HZ, window=TONE_WINDOW_S, min_periods=MIN_PERIODS):
    """Slice holding the last whole periods of freq that fit in the final window."""
    step = check_uniform(time)
    span = min(window, time[-1] - time[0] + step)
    periods = int(np.floor(span * freq * (1 + 1e-9)))
    if periods < min_periods:
        raise MeasureError(f"window holds {periods} periods of {format_hz(freq)}, need {min_periods}")
    if 1.0 / (freq * step) < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"time step {step:g} s is too coarse for {format_hz(freq)}")
    samples = int(round(periods / (freq * step)))
    return slice(len(time) - samples, len(time))


def tone_phasor(time, signal, freq=MID_BAND_HZ):
    """Peak phasor of one known frequency by a single-bin DFT, mean removed."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    centred = signal - signal.mean()
    return 2.0 / signal.size * np.sum(centred * np.exp(-2j * np.pi * freq * time))


# find the third-order intercept

def available_dbm(emf_peak, source=SOURCE_OHMS):
    """Power a sine EMF of this peak delivers into a matched load, in dBm."""
    return 10.0 * np.log10(np.abs(emf_peak) ** 2 / (8.0 * source) / 1e-3)


def intercept(time, output, emf, tones=TWO_TONES_HZ):
    """IIP3 in dBm available from the source, and the fundamental and IM3 output peaks.

    The window must hold whole periods of the beat, so every tone and product falls on its own bin.
    """
    low, high = tones
    check_uniform(time)
    beat = high - low
    span = time[-1] - time[0] + (time[1] - time[0])
    if abs(span * beat - round(span * beat)) > 1e-3 or round(span * beat) < 1:
        raise MeasureError(f"window of {span * 1e9:g} ns holds no whole number of {format_hz(beat)} beats")
    drive = [abs(tone_phasor(time, emf, freq)) for freq in tones]
    if min(drive) == 0.0 or abs(db20(drive[0] / drive[1])) > 0.1:
        raise MeasureError("the two EMF tones are missing or unequal")
    fundamental = np.mean([abs(tone_phasor(time, output, freq)) for freq in tones])
    product = np.mean([abs(tone_phasor(time, output, freq)) for freq in (2 * low - high, 2 * high - low)])
    if product == 0.0:
        raise MeasureError("no third-order product in the output")
    return available_dbm(np.mean(drive)) + (db20(fundamental) - db20(product)) / 2.0, fundamental, product


# judge two-port stability

def z_to_s(z, z0=(PORT1_OHMS, PORT2_OHMS)):
    """S from Z (shape n x 2 x 2) for real reference impedances, power waves."""
    z = np.asarray(z, dtype=complex)
    reference = np.diag(np.asarray(z0, dtype=float))
    root = np.sqrt(np.asarray(z0, dtype=float))
    reflected = (z - reference) @ np.linalg.inv(z + reference)
    return reflected * root[np.newaxis, np.newaxis, :] / root[np.newaxis, :, np.newaxis]


def mu_factor(s):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


# judge a loop's step response

def overshoot_pct(time, signal, step_time=STEP_TIME_S, before=STEP_BEFORE_S, final=STEP_FINAL_S,
                  minimum=MIN_STEP_VOLTS):
    """Greatest excursion past the final value after a step, as a share of the change."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    check_uniform(time)
    ahead = (time >= step_time - before) & (time < step_time)
    tail = time >= time[-1] - final
    if np.count_nonzero(ahead) < MIN_WINDOW_POINTS or np.count_nonzero(tail) < MIN_WINDOW_POINTS:
        raise MeasureError("record does not hold the windows before the step and at its end")
    if time[-1] - final <= step_time:
        raise MeasureError("final window starts before the step")
    start, end = signal[ahead].mean(), signal[tail].mean()
    change = end - start
    if abs(change) < minimum:
        raise MeasureError(f"step moved the node by {abs(change) * 1e3:.3g} mV, under {minimum * 1e3:g} mV")
    if np.ptp(signal[tail]) > 0.1 * abs(change):
        raise MeasureError("node has not settled in the final window")
    beyond = (signal[time >= step_time] - end) * np.sign(change)
    return 100.0 * max(0.0, float(beyond.max())) / abs(change)


# time the start-up

def settle_time(time, signals, window=SETTLE_WINDOW_S, fraction=SETTLE_FRACTION):
    """Last time any signal lies outside fraction of its final value (mean over the final window)."""
    time = np.asarray(time, dtype=float)
    step = check_uniform(time)
    start = time[-1] - window
    if time[0] >= start - step / 2:
        raise MeasureError(f"record is shorter than the {window * 1e6:g} us final window")
    final_mask = time >= start - step / 2
    if np.count_nonzero(final_mask) < MIN_WINDOW_POINTS:
        raise MeasureError(f"only {np.count_nonzero(final_mask)} points in the final window")

    last = None
    for name, signal in signals.items():
        signal = np.asarray(signal, dtype=float)
        final = signal[final_mask].mean()
        if final == 0.0:
            raise MeasureError(f"{name} settles to zero, so its {fraction:.0%} band is empty")
        outside = np.abs(signal - final) > fraction * abs(final)
        if np.any(outside[final_mask]):
            raise MeasureError(f"{name} never settles within {fraction:.0%} of {final:g}")
        if np.any(outside):
            index = int(np.flatnonzero(outside)[-1])
            last = index if last is None else max(last, index)
    return float(time[0] if last is None else time[last])


# time the pd edge and average the sleep current

def edge_time(time, signal):
    """Time at which a signal first crosses halfway between its first and last values."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    check_uniform(time)
    first, last = signal[0], signal[-1]
    if abs(last - first) < MIN_STEP_VOLTS:
        raise MeasureError(f"edge moves by {abs(last - first) * 1e3:.3g} mV, under {MIN_STEP_VOLTS * 1e3:g} mV")
    beyond = np.flatnonzero((signal - 0.5 * (first + last)) * np.sign(last - first) >= 0)
    return float(time[beyond[0]])


def mean_after(time, signal, edge, window=SLEEP_WINDOW_S):
    """Mean of a signal over the final window, which must start after the edge."""
    time = np.asarray(time, dtype=float)
    step = check_uniform(time)
    start = time[-1] - window
    if start <= edge:
        raise MeasureError(f"the final {window * 1e6:g} us window starts before the edge at {edge * 1e6:g} us")
    final = time >= start - step / 2
    if np.count_nonzero(final) < MIN_WINDOW_POINTS:
        raise MeasureError(f"only {np.count_nonzero(final)} points in the final window")
    return float(np.asarray(signal, dtype=float)[final].mean())
