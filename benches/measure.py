"""Settling, distortion and trim DAC figures from the files that the benches write."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header[: len(names)] != names:
            raise MeasureError(f"{path}: expected columns {names}, found {header}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return [data[:, index] for index in range(len(names))]


def step_edges(time, stimulus):
    """Times where the stimulus crosses its mid level, by linear interpolation."""
    middle = 0.5 * (stimulus.max() + stimulus.min())
    above = stimulus > middle
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        s0, s1 = stimulus[index], stimulus[index + 1]
        edges.append(t0 + (middle - s0) * (t1 - t0) / (s1 - s0))
    return edges


def settling(time, stimulus, response, band, hold=2e-9, finals=None, tail_start=200e-9):
    """Settling time after each stimulus edge: the last exit from +/-band around the final value.
    The final value is finals[0] after a rising and finals[1] after a falling edge where finals is
    given (the DC solution), or else the value that the response holds just before the next edge.
    The tail is the worst distance from the final value from tail_start after the edge on."""
    edges = step_edges(time, stimulus)
    if not edges:
        raise MeasureError("the stimulus has no step")
    results = []
    # a segment ends one hold time ahead of the next edge, whose ramp it must not see
    bounds = [edge - hold for edge in edges[1:]] + [time[-1]]
    for edge, end in zip(edges, bounds):
        final_window = (time > end - hold) & (time <= end)
        if end - edge < 4 * hold or not final_window.any():
            raise MeasureError(f"no settled window after the edge at {edge:.4g} s")
        held = response[final_window].mean()
        before = np.interp(edge - hold, time, stimulus)
        after = stimulus[final_window].mean()
        if finals is None:
            final = held
        else:
            final = finals[0] if after > before else finals[1]
        window = (time > edge) & (time < end - hold)
        outside = np.nonzero(np.abs(response[window] - final) > band)[0]
        if outside.size == 0:
            raise MeasureError(f"the response never leaves the band after the edge at {edge:.4g} s")
        last = np.nonzero(window)[0][outside[-1]]
        # interpolate the re-entry between the last sample outside and the next one
        e0 = abs(response[last] - final) - band
        e1 = abs(response[last + 1] - final) - band
        t_exit = time[last] + (time[last + 1] - time[last]) * e0 / (e0 - e1) if e0 != e1 else time[last]
        late = (time > edge + tail_start) & (time < end - hold)
        if not late.any():
            raise MeasureError(f"no samples later than {tail_start * 1e9:.0f} ns after the edge at {edge:.4g} s")
        tail = np.abs(response[late] - final).max()
        results.append({"edge": edge, "settle": t_exit - edge, "step": after - before, "final": final,
                        "held": held, "tail": tail})
    return results


def read_finals(path):
    """Final differential outputs after a rising and a falling step, as the bench's DC solutions wrote them."""
    if not os.path.isfile(path):
        raise MeasureError(f"no final values in {path}")
    with open(path) as handle:
        fields = handle.read().split()
    try:
        finals = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(finals) != 2 or not all(math.isfinite(value) for value in finals):
        raise MeasureError(f"{path}: expected two final values, found {fields}")
    return finals


def wake(time, enable, response, ready, band, min_hold=0.0):
    """Wake time from the enable edge, and the worst error from the ready edge on, both
    about the value at the end of the record, which must hold min_hold past ready."""
    edges = step_edges(time, enable)
    if len(edges) != 1 or enable[-1] < enable[0]:
        raise MeasureError(f"expected one rising enable edge, found {len(edges)}")
    result = settling(time, enable, response, band)[0]
    ready_edges = [edge for edge in step_edges(time, ready) if edge > edges[0]]
    if not ready_edges or ready[-1] < 0.5 * ready.max():
        raise MeasureError("ready never rises after enable")
    if time[-1] - ready_edges[0] < min_hold:
        raise MeasureError(f"the record ends {(time[-1] - ready_edges[0]) * 1e9:.0f} ns after ready, short of the final value")
    after = time >= ready_edges[0]
    error = np.abs(response[after] - result["final"]).max()
    return result["settle"], ready_edges[0] - edges[0], error


def thd(time, signal, frequency, harmonics=9):
    """Distortion in dBc from a least-squares fit over the last whole periods."""
    period = 1.0 / frequency
    periods = math.floor((time[-1] - time[0]) / period)
    if periods < 2:
        raise MeasureError("fewer than two periods of the tone")
    start = time[-1] - (periods - 1) * period
    grid = np.linspace(start, time[-1], (periods - 1) * 512, endpoint=False)
    samples = np.interp(grid, time, signal)
    columns = [np.ones_like(grid)]
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * frequency * grid
        columns += [np.sin(phase), np.cos(phase)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0]), amplitudes


TRIM_BITS = [f"t{bit}" for bit in range(10)]


def read_weights(path):
    """Weight of each search bit at the driver's input, in volts, one "pin value" line each."""
    if not os.path.isfile(path):
        raise MeasureError(f"no bit weights in {path}")
    weights = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected a pin and its weight, found {line.strip()!r}")
            pin, text = fields
            if pin not in TRIM_BITS:
                raise MeasureError(f"{path}:{number}: unknown pin {pin!r}")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: weight {text!r} of {pin} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: weight of {pin} is not finite")
            if pin in weights:
                raise MeasureError(f"{path}:{number}: {pin} given twice")
            weights[pin] = value
    missing = [pin for pin in TRIM_BITS if pin not in weights]
    if missing:
        raise MeasureError(f"{path}: no weight for {' '.join(missing)}")
    return [weights[pin] for pin in TRIM_BITS]


def trim_levels(weights):
    """Offset moved by every code of the search bits, a high bit lowering it by its weight."""
    levels = np.zeros(1)
    for weight in weights:
        levels = np.concatenate([levels, levels - weight])
    return levels


def trim_resolution(weights):
    """Largest gap between neighbouring levels of the transfer over every code."""
    return float(np.diff(np.sort(trim_levels(weights))).max())


def trim_margin(weights):
    """Smallest redundancy margin, one LSB plus the lower bits' weights minus the bit's own."""
    lsb = weights[0]
    return min(lsb + sum(weights[:bit]) - weights[bit] for bit in range(1, len(weights)))


def main(argv):
    if len(argv) != 3 or argv[1] not in ("settle", "wake", "thd", "trim_dac"):
        print("usage: measure.py settle|wake|thd|trim_dac FILE", file=sys.stderr)
        return 2
    kind, path = argv[1], argv[2]
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        if kind == "settle":
            time, stimulus, response = read_columns(path, ["time", "vid", "vod"])
            finals = read_finals(os.path.join(os.path.dirname(path), "finals.txt"))
            results = settling(time, stimulus, response, band=0.8e-3, finals=finals)
            for index, result in enumerate(results):
                print(f"settle_edge{index + 1}_ns = {result['settle'] * 1e9:.3f}")
                print(f"step_edge{index + 1}_v = {result['step']:.4f}")
                print(f"tail_edge{index + 1}_mv = {(result['held'] - result['final']) * 1e3:.4f}")
            print(f"settle_ns = {max(result['settle'] for result in results) * 1e9:.3f}")
            print(f"tail_mv = {max(result['tail'] for result in results) * 1e3:.4f}")
        elif kind == "wake":
            time, enable, response, ready = read_columns(path, ["time", "en", "vod", "rdy"])
            # five time constants of Rlarge against Cbat and the MON gate, 1.3 us at ss_hot
            wake_time, ready_time, error = wake(time, enable, response, ready, band=0.8e-3, min_hold=6.5e-6)
            print(f"wake_ns = {wake_time * 1e9:.3f}")
            print(f"ready_ns = {ready_time * 1e9:.3f}")
            print(f"ready_error_mv = {error * 1e3:.4f}")
        elif kind == "trim_dac":
            weights = read_weights(path)
            print(f"trim_resolution_uv = {trim_resolution(weights) * 1e6:.3f}")
            print(f"trim_margin_uv = {trim_margin(weights) * 1e6:.3f}")
        else:
            time, signal = read_columns(path, ["time", "vod"])
            value, amplitudes = thd(time, signal, frequency=100e3)
            print(f"fundamental_vpp = {2 * amplitudes[0]:.4f}")
            print(f"thd_dbc = {value:.2f}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
