"""Input 1 dB compression and the device voltages at it, from the power sweeps"""

import numpy as np

from measure import MeasureError, compression, ngspice, post, tones

# band states: table, tone, and whether the switches are off
STATES = {
    "2g4": ("sweep24.txt", 2.44e9, False),
    "5g2": ("sweep52.txt", 5.25e9, True),
}

COMMON = ["v(power)", "emf", "output", "cascode_p", "cascode_n", "input_p", "input_n", "vg1", "vcas"]
SWITCHES = ["unit1_gate_drain", "unit1_gate_source", "unit8_gate_drain", "unit8_gate_source"]

# the specification's input level for the compression row, dBm
LIMIT_DBM = -22.0

# shortest plateau of the staircase, s
SHORTEST = 10e-9

# the fitted EMF must give the plateau's power within this, dB
# Linear resampling of 20 points a period reads a tone up to 1.2% low, the same for the EMF and
# the output, so the gain keeps its accuracy while the EMF alone can read 0.1 dB low.
SOURCE_DB = 0.15

# a step's gain may move this much between the two halves of its window, dB
DRIFT_DB = 0.05


def gain_db(time, emf, output, frequency, start, stop):
    """Fundamental of the output over that of the EMF, in dB, with the EMF's fit."""
    source = tones.fit_tones(time, emf, [frequency], start, stop)
    response = tones.fit_tones(time, output, [frequency], start, stop)
    if source.amplitudes[0] == 0 or response.amplitudes[0] == 0:
        raise MeasureError(f"a fitted tone is zero over ({start:.4g}, {stop:.4g}) s")
    return 20 * np.log10(response.amplitudes[0] / source.amplitudes[0]), source, response


def measure_step(time, vectors, frequency, step, switches):
    """Gain, drift and device voltages over the settled second half of one power step."""
    start = 0.5 * (step.start + step.stop)
    quarter = 0.5 * (start + step.stop)
    gain, source, response = gain_db(time, vectors["emf"], vectors["output"], frequency, start, step.stop)

    # check the source against the staircase
    level = compression.available_dbm(source.amplitudes[0])
    if abs(level - step.level) > SOURCE_DB:
        raise MeasureError(f"the step at {step.level:.1f} dBm drives {level:.2f} dBm at {frequency / 1e9:.2f} GHz")

    # gain drift inside the window
    first = gain_db(time, vectors["emf"], vectors["output"], frequency, start, quarter)[0]
    last = gain_db(time, vectors["emf"], vectors["output"], frequency, quarter, step.stop)[0]

    # device voltages over the window
    window = (time >= start) & (time <= step.stop)
    cascode = np.concatenate([vectors["cascode_p"][window], vectors["cascode_n"][window]])
    device = np.concatenate([vectors["input_p"][window], vectors["input_n"][window]])
    result = {
        "level": step.level,
        "gain": gain,
        "drift": last - first,
        "response": response,
        "cascode_max": float(np.max(cascode)),
        "cascode_min": float(np.min(cascode)),
        "input_max": float(np.max(device)),
        "input_min": float(np.min(device)),
        "vg1": float(np.mean(vectors["vg1"][window])),
        "vcas": float(np.mean(vectors["vcas"][window])),
        "output_peak": float(response.amplitudes[0]),
    }
    if switches:
        for name in SWITCHES:
            result[name] = float(np.max(np.abs(vectors[name][window])))
    return result


def sweep(folder, state):
    """Measure every step of one state's sweep and print its table."""
    table, frequency, switches = STATES[state]
    names = COMMON + (SWITCHES if switches else [])
    time, vectors = ngspice.read_table(folder / table, names)
    found = compression.steps(time, vectors["v(power)"], SHORTEST)
    print(f"p1db: {state} state, {len(found)} steps from {found[0].level:.0f} to {found[-1].level:.0f} dBm "
          f"at {frequency / 1e9:.2f} GHz, to {time[-1] * 1e9:.0f} ns")

    results = [measure_step(time, vectors, frequency, step, switches) for step in found]

    # print the steps
    print("p1db:   dBm   gain dB   drift dB   out peak V   cascode Vds min/max V   input Vds min/max V   vg1 V   vcas V"
          + ("   switch |Vgd| |Vgs| V, units 1 and 8" if switches else ""))
    for row in results:
        line = (f"p1db: {row['level']:6.1f} {row['gain']:8.3f} {row['drift']:+9.4f} {row['output_peak']:11.4f}"
                f" {row['cascode_min']:11.4f} {row['cascode_max']:7.4f} {row['input_min']:13.4f} {row['input_max']:7.4f}"
                f" {row['vg1']:9.4f} {row['vcas']:7.4f}")
        if switches:
            line += "   " + " ".join(f"{row[name]:.4f}" for name in SWITCHES)
        print(line)
    return results


def report(state, results):
    """Print the figures of one state, and refuse a sweep that did not settle or compress."""
    switches = STATES[state][2]
    levels = np.array([row["level"] for row in results])
    gains = np.array([row["gain"] for row in results])

    # void an oscillating run at the small-signal step
    margin = tones.check_residual(results[0]["response"])
    print(f"p1db: {state} residual {margin:.1f} dB under the tone at {levels[0]:.0f} dBm")

    point = compression.one_db_point(levels, gains)
    if LIMIT_DBM not in levels:
        raise MeasureError(f"the {state} sweep has no step at {LIMIT_DBM:.0f} dBm")
    at_limit = results[int(np.flatnonzero(levels == LIMIT_DBM)[0])]
    at_point = results[point.index]

    # refuse drift up to the compressed step
    drift = max(abs(row["drift"]) for row in results[:point.index + 1])
    print(f"p1db: {state} largest gain drift inside a step up to {at_point['level']:.0f} dBm is {drift:.4f} dB, "
          f"over all steps {max(abs(row['drift']) for row in results):.4f} dB")
    if drift > DRIFT_DB:
        raise MeasureError(f"the {state} gain drifts {drift:.3f} dB inside a step, over the {DRIFT_DB} dB allowed: "
                           f"steps too short to settle")
    print(f"p1db: {state} vg1 moves {1e3 * (at_point['vg1'] - results[0]['vg1']):+.1f} mV and vcas "
          f"{1e3 * (at_point['vcas'] - results[0]['vcas']):+.1f} mV from the small-signal step to the compressed step")

    print(f"gain_small_{state}_db = {point.small_signal_db:.3f}")
    print(f"p1db_{state}_dbm = {point.input_dbm:.2f}")
    print(f"gain_m22_{state}_db = {at_limit['gain']:.3f}")
    print(f"p1db_step_{state}_dbm = {at_point['level']:.1f}")
    for label, row in (("p1db", at_point), ("m22", at_limit)):
        print(f"cascode_vds_max_{label}_{state}_v = {row['cascode_max']:.4f}")
        print(f"cascode_vds_min_{label}_{state}_v = {row['cascode_min']:.4f}")
        print(f"input_vds_max_{label}_{state}_v = {row['input_max']:.4f}")
        if switches:
            for name in SWITCHES:
                print(f"{name}_max_{label}_{state}_v = {row[name]:.4f}")


def main():
    folder = post.folder()
    for state in STATES:
        report(state, sweep(folder, state))


if __name__ == "__main__":
    post.run(main, "post_p1db")
