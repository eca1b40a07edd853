"""Read-chain noise estimate from .noise: benches/noise_chain.sp, noise_integration.sp and noise_comparator.sp (a command bench)."""

import bisect
import math
import os
import sys

from tyrslope import spice
from tyrslope.measure import MeasureError, read_table

# Reset decision at count 53 to the signal decision of code 255 at count 392
CDS_SPACING_S = 33.9e-6

BOLTZMANN = 1.380649e-23
PARTS = ("chain", "integration", "comparator")


def cds_weight_integral(f_low, f_high, spacing):
    """Integral of 4 sin^2(pi f dt) over one frequency bin, in closed form."""
    return 2 * (f_high - f_low) - (math.sin(2 * math.pi * f_high * spacing) - math.sin(2 * math.pi * f_low * spacing)) / (math.pi * spacing)


def sinc_squared(frequency, window):
    if window <= 0:
        return 1.0
    argument = math.pi * frequency * window
    return 1.0 if argument == 0 else (math.sin(argument) / argument) ** 2


def cds_variance(frequencies, densities, spacing=CDS_SPACING_S, integration=0.0):
    """Variance after the two conversions are subtracted, for a one-sided density in V^2/Hz.

    Each conversion samples the noise at one decision, seen through the comparator's integration
    window (sinc squared) where one is given. The difference of two samples dt apart weights the
    spectrum by 4 sin^2(pi f dt). The density is taken as constant across each bin, so the fast
    ripple of the weight is integrated exactly however coarse the frequency grid is.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("a spectrum needs two or more points, one density each")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if any(density < 0 or not math.isfinite(density) for density in densities):
        raise MeasureError("a noise density is negative or not finite")

    total = 0.0
    for index in range(len(frequencies) - 1):
        f_low, f_high = frequencies[index], frequencies[index + 1]
        middle = math.sqrt(f_low * f_high) if f_low > 0 else f_high / 2
        density = math.sqrt(densities[index] * densities[index + 1]) if min(densities[index], densities[index + 1]) > 0 else 0.5 * (densities[index] + densities[index + 1])
        total += density * sinc_squared(middle, integration) * cds_weight_integral(f_low, f_high, spacing)
    return total


def gain_at(frequencies, gains, frequency):
    """Gain at one frequency, linear in log frequency between grid points."""
    if not frequencies[0] * (1 - 1e-6) <= frequency <= frequencies[-1] * (1 + 1e-6):
        raise MeasureError(f"no gain at {frequency:.4g} Hz: the gain spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    index = min(max(bisect.bisect_right(frequencies, frequency) - 1, 0), len(frequencies) - 2)
    f_low, f_high = frequencies[index], frequencies[index + 1]
    share = min(max(math.log(frequency / f_low) / math.log(f_high / f_low), 0.0), 1.0)
    return gains[index] + share * (gains[index + 1] - gains[index])


def refer_to_column(frequencies, densities, gain_frequencies, gains, settled_gain):
    """Column-referred densities (V/rtHz) at the settled coupling gain.

    ngspice refers the output noise to the column with the gain at each frequency, which rises above
    the settled gain where the ramp node floats behind its source. Each density is taken to the gates
    with that gain and back to the column with the settled one.
    """
    if len(gain_frequencies) != len(gains) or len(gain_frequencies) < 2:
        raise MeasureError("a gain curve needs two or more points, one gain each")
    if any(later <= earlier for earlier, later in zip(gain_frequencies, gain_frequencies[1:])):
        raise MeasureError("gain frequencies must rise")
    if any(gain <= 0 or not math.isfinite(gain) for gain in gains):
        raise MeasureError("a coupling gain is not positive and finite")
    if not settled_gain > 0:
        raise MeasureError("the settled coupling gain must be positive")
    return [density * gain_at(gain_frequencies, gains, frequency) / settled_gain
            for frequency, density in zip(frequencies, densities)]


def spectrum(path, name):
    table = read_table(path, scale="frequency")
    frequency = table.get("frequency")
    density = table.get(name)
    if frequency is None or density is None:
        raise MeasureError(f"{path} holds no frequency and {name} columns")
    return frequency, density


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the noise decks printed no {', '.join(missing)}")
    return [values[name] for name in names]


def estimate(folder, values, temperature_c):
    """Column-referred read noise in V rms over both conversions, with its parts.

    chain: follower, select, load, bias and ramp source, seen at the comparator inputs.
    integration: the comparator's gate noise through its integration window, at the settled gain.
    latch reset: kT/C of the precharged outputs, divided by the integration gain.
    """
    alpha, comparator_alpha, integration, swing, side_current, transconductance = require(
        values, ("alpha", "comparator_alpha", "integration_s", "integration_swing_v", "side_current_a", "pair_gm_s"))
    for name, value, low, high in (("alpha", alpha, 0.2, 0.6), ("comparator_alpha", comparator_alpha, 0.2, 0.6),
                                   ("integration_s", integration, 0.0, 50e-9), ("side_current_a", side_current, 0.0, 20e-6),
                                   ("integration_swing_v", swing, 0.0, 1.0), ("pair_gm_s", transconductance, 0.0, 1e-2)):
        if not low < value < high:
            raise MeasureError(f"{name} = {value:.4g} lies outside {low:g} to {high:g}")

    frequencies, densities = spectrum(os.path.join(folder, "chain_noise.txt"), "onoise_spectrum")
    chain = cds_variance(frequencies, [density ** 2 for density in densities]) / alpha ** 2

    frequencies, densities = spectrum(os.path.join(folder, "comparator_noise.txt"), "inoise_spectrum")
    gain_frequencies, gains = spectrum(os.path.join(folder, "comparator_gain.txt"), "gate_gain")
    densities = refer_to_column(frequencies, densities, gain_frequencies, gains, comparator_alpha)
    integration_noise = cds_variance(frequencies, [density ** 2 for density in densities], integration=integration)

    kt = BOLTZMANN * (temperature_c + 273.15)
    reset_at_gates = 2 * kt * side_current / (swing * transconductance ** 2 * integration)
    latch_reset = 2 * reset_at_gates / comparator_alpha ** 2

    total = chain + integration_noise + latch_reset
    return {
        "alpha": alpha,
        "integration_ns": integration * 1e9,
        "chain_mv": math.sqrt(chain) * 1e3,
        "integration_mv": math.sqrt(integration_noise) * 1e3,
        "latch_reset_mv": math.sqrt(latch_reset) * 1e3,
        "read_noise_mv": math.sqrt(total) * 1e3,
    }


def run_decks(root, folder, env):
    """The three decks in turn; the held comparator takes its inputs' level from the clocked one."""
    values = {}
    for part in PARTS:
        with open(os.path.join(root, "benches", f"noise_{part}.sp")) as handle:
            body = handle.read().replace("$ROOT", root)
        title, _, rest = body.partition("\n")
        lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
        if part == "comparator":
            lines.append(f".param running_vcm={require(values, ('vcm_running_v',))[0]:.9e}")
        log = spice.run("\n".join(lines + [rest]), folder, f"noise_{part}")
        values.update(spice.figures(log))
    return values


def main():
    try:
        env = spice.signoff_environment("SIGNOFF_TEMP")
        folder = env["SIGNOFF_DIR"]
        values = run_decks(os.getcwd(), folder, env)
        figures = estimate(folder, values, float(env["SIGNOFF_TEMP"]))
    except (MeasureError, spice.SpiceError, OSError, ValueError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
