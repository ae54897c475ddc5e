"""Post script of the transient bench: idle power, tone gain and the highest Vce."""

import math

from . import post, waveform, wrdata

TONE = 24.125e9
PORT_OHMS = 50.0

# what tb/tran.sp writes
DATA = "tran.txt"
WINDOWS = "windows.txt"
VECTORS = ["v(rfout)", "v(vdd_pad)", "i(vsupply)", "vce_q1", "vce_q2", "vce_q3", "vce_q4", "vce_ref1", "vce_ref2"]
WINDOW_NAMES = {"idle_early": 2, "idle": 2, "small": 3, "large": 3}

# The idle power of the two windows may differ by this fraction of the later one
IDLE_DRIFT = 0.005


def read_windows(path):
    """{name: numbers} from the deck's windows file: 'idle start stop', 'small start stop emf', 'large ...'."""
    if not path.is_file():
        raise wrdata.SimulatorOutputError(f"{path} is missing; the deck did not write its windows")
    windows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name not in WINDOW_NAMES or len(values) != WINDOW_NAMES[name]:
            raise wrdata.SimulatorOutputError(f"{path} line {number} is not a window: {line[:80]}")
        try:
            windows[name] = [float(value) for value in values]
        except ValueError:
            raise wrdata.SimulatorOutputError(f"{path} line {number} is garbled: {line[:80]}") from None
        if windows[name][1] <= windows[name][0]:
            raise wrdata.SimulatorOutputError(f"{path} line {number}: the window ends before it starts")
    missing = set(WINDOW_NAMES) - set(windows)
    if missing:
        raise wrdata.SimulatorOutputError(f"{path} has no window {', '.join(sorted(missing))}")
    return windows


def available_dbm(emf_volts):
    """Available power of a source of this peak EMF behind the port resistance."""
    return 10 * math.log10(emf_volts ** 2 / (8 * PORT_OHMS) / 1e-3)


def output_dbm(time, rfout, start, stop):
    periods = math.floor((stop - start) * TONE)
    amplitude = waveform.tone_amplitude(time, rfout, TONE, periods, stop=stop)
    return 10 * math.log10(amplitude ** 2 / (2 * PORT_OHMS) / 1e-3)


def measure(folder, drift=IDLE_DRIFT):
    windows = read_windows(folder / WINDOWS)
    time, vectors = wrdata.read(folder / DATA, VECTORS, scale="time", complex_values=False)

    idle_start, idle_stop = windows["idle"]
    power = waveform.supply_power(time, vectors["i(vsupply)"], vectors["v(vdd_pad)"], idle_start, idle_stop)
    early = waveform.supply_power(time, vectors["i(vsupply)"], vectors["v(vdd_pad)"], *windows["idle_early"])
    if abs(power - early) > drift * abs(power):
        raise ValueError(f"the idle power moved from {early * 1e3:.4g} mW to {power * 1e3:.4g} mW between its two windows, "
                         f"more than {drift:.1%}, so the bias has not settled")

    small_start, small_stop, small_emf = windows["small"]
    gain = output_dbm(time, vectors["v(rfout)"], small_start, small_stop) - available_dbm(small_emf)

    large_start, large_stop, _ = windows["large"]
    inside = (time >= large_start) & (time <= large_stop)
    if inside.sum() < 2:
        raise ValueError("the large-tone window holds fewer than two time points")
    vce_max = max(float(vectors[name][inside].max()) for name in VECTORS[3:])

    return {"power_mw": power * 1e3, "power_early_mw": early * 1e3, "gain_db": gain, "vce_max_v": vce_max}


if __name__ == "__main__":
    post.main("euclna.tran_bench", measure)
