"""Overexposed and eclipsed pixels over a whole row: saturated code, lowest levels and device stress (signoff command benches)."""

import os
import sys

from tyrslope import conversion, logic, measure, ratings, spice
from tyrslope.measure import MeasureError, TICK_S

# Overexposure: 30 nA between the windows. Eclipse: 100 nA from the start of the row, which empties pd
# to the anti-blooming level within 0.4 us of the reset release, long before the clamp samples at count 19.
# The eclipsed column falls to its plain floor after the release, so its reset window ends with no decision
# and the counter reads it bright. Its signal window can still decide late, so that row runs to its end.
# Dark row: no light, run on to the end of the signal window, where the ramp's top lifts inp the most.
# Steady light: 85 pA through the whole row, so the column falls about 12 mV/us from the reset release on
# and the reset window ends with no decision; the row runs to its end. At the benches' 7 ns largest step
# that row stopped on "timestep too small" at count 294 at slow_cold, and ran through at 5 ns.
CASES = {
    "overexposure": (30e-9, (conversion.EXPOSURE_ON, conversion.EXPOSURE_OFF), 3 * TICK_S, conversion.MAX_STEP_S),
    "eclipse": (100e-9, (1e-9, 1.0), 330 * TICK_S, conversion.MAX_STEP_S),
    "dark_row": (0.0, (conversion.EXPOSURE_ON, conversion.EXPOSURE_OFF), 330 * TICK_S, conversion.MAX_STEP_S),
    "steady": (85e-12, (1e-9, 1.0), 330 * TICK_S, 5e-9),
}
CODE_BITS = [f"code{index}" for index in range(8)]


def netlist_text(env, root, deck):
    paths = [env["SIGNOFF_NETLIST"]] + [os.path.join(root, path) for path in conversion.DECK_FILES]
    return ratings.netlist_files(paths) + "\n" + deck


def run(env, root, folder, vdd, case):
    photocurrent, exposure, margin, max_step = CASES[case]
    vvp = logic.build_cosim(folder)
    plain = conversion.conversion_deck(env, root, vvp, photocurrent, margin, vdd, max_step, exposure=exposure)
    devices = ratings.devices(netlist_text(env, root, plain), ratings.instance_lines(plain))
    probes = sorted(set(ratings.nodes(devices)) | {"pd", "xcol.col", "xcol.xcore.inp", "xcol.xcore.inn", "xcol.xcore.kgate",
                                                     "valid", "over", *CODE_BITS})
    deck = conversion.conversion_deck(env, root, vvp, photocurrent, margin, vdd, max_step, probes=probes,
                                      exposure=exposure)
    spice.run(deck, folder, case)
    return measure.read_table(os.path.join(folder, "row.txt")), devices


def figures(table, devices, vdd):
    half = vdd / 2
    if measure.read_bits([table["v(valid)"][-1]], half) != [1]:
        raise MeasureError("the row ended before valid was set")
    bits = measure.read_bits([table[f"v({bit})"][-1] for bit in CODE_BITS], half)
    result = {
        "code": sum(bit << index for index, bit in enumerate(bits)),
        "over": measure.read_bits([table["v(over)"][-1]], half)[0],
        "pd_min_v": min(table["v(pd)"]),
        "inp_min_v": min(table["v(xcol.xcore.inp)"]),
        "inp_max_v": max(table["v(xcol.xcore.inp)"]),
        "column_at_release_v": measure.value_at(table["time"], table["v(xcol.col)"], conversion.instant(measure.RELEASE_COUNT)),
        # The clamp NMOS (review finding D3): its gate on kgate against either input, after the release
        "clamp_gate_drain_max_v": max(max(inp, inn) - gate for time, inp, inn, gate in zip(
            table["time"], table["v(xcol.xcore.inp)"], table["v(xcol.xcore.inn)"], table["v(xcol.xcore.kgate)"])
            if time > conversion.instant(measure.RELEASE_COUNT)),
    }
    worst = ratings.stress(table, devices)
    return result, worst


def main(argv):
    case = argv[0] if argv else "overexposure"
    if len(argv) > 1 or case not in CASES:
        print("usage: python3 -m tyrslope.overexposure [overexposure|eclipse|dark_row|steady]", file=sys.stderr)
        return 2
    try:
        env = spice.signoff_environment("SIGNOFF_VDD")
        folder = env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
        table, devices = run(env, os.getcwd(), folder, vdd, case)
        result, worst = figures(table, devices, vdd)
    except (conversion.BenchError, MeasureError, spice.SpiceError, logic.LogicError, OSError, KeyError) as error:
        print(f"{case} failed: {error}", file=sys.stderr)
        return 1

    print(f"code = {result['code']}")
    print(f"over = {result['over']}")
    print(f"pd_min_v = {result['pd_min_v']:.4f}")
    print(f"inp_min_v = {result['inp_min_v']:.4f}")
    print(f"inp_max_v = {result['inp_max_v']:.4f}")
    print(f"column_at_release_v = {result['column_at_release_v']:.4f}")
    print(f"clamp_gate_drain_max_v = {result['clamp_gate_drain_max_v']:.4f}")
    for family in sorted(worst):
        for pair, peak in worst[family].items():
            print(f"{family}_{pair}_v = {peak.volts:.4f}")
    for name, peak in ratings.summary(worst).items():
        print(f"{name} = {peak.volts:.4f}")
        print(f"  {name.removesuffix('_v')} at {peak.device}, {peak.time * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
