#!/usr/bin/env python3
"""Channel model against the transistors: the low-range decision threshold at trim codes -8, 0 and +8.

The block runs give the model its parameters at this corner, then the model and the transistor channel
each find the threshold. Every deck includes the corner's header and netlist that signoff hands over, so
the drawn blocks are their extracted netlists, as in the channel benches.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import parameters  # noqa: E402
from decks import fail, icarus, signoff_run, simulate  # noqa: E402

CODES = (-8, 0, 8)

DECKS = {
    "front_end": "model/blocks/front_end.sp",
    "trim_dac": "model/blocks/trim_dac.sp",
    "latch_decision": "bench/blocks/latch_decision.sp",
    "latch_offset": "bench/blocks/latch_offset.sp",
    "integration": "model/blocks/integration.sp",
    "integrator_reset": "bench/blocks/integrator_reset_low.sp",
    "catch_levels": "bench/blocks/catch_levels.sp",
    "channel": "model/channel_threshold.sp",
}


def run_model(values, work):
    plusargs = [f"+{name}={value:.9g}" for name, value in sorted(values.items())]
    found = parameters.figures(icarus("model_threshold", "model/tb_threshold.sv", work, plusargs), "model")
    names = {-8: "model_code_m8_na", 0: "model_code_0_na", 8: "model_code_p8_na"}
    return {code: parameters.need(found, names[code], "model") for code in CODES}


def main():
    work, header, netlist = signoff_run()

    logs = {name: simulate(name, deck, header, netlist, work) for name, deck in DECKS.items()}

    try:
        values = {}
        values.update(parameters.front_end(logs["front_end"]))
        values.update(parameters.trim_dac(logs["trim_dac"]))
        values.update(parameters.latch(logs["latch_decision"], logs["latch_offset"]))
        values.update(parameters.integrator(logs["integrator_reset"]))
        values.update(parameters.catches(logs["catch_levels"]))
        values.update(parameters.integration(logs["integration"]))
        transistors = parameters.channel_thresholds(logs["channel"], CODES)
        model = run_model(values, work)
        worst = parameters.worst_difference(model, transistors)
    except parameters.ParameterError as error:
        fail(str(error))

    print(f"gain_error_low_ppm = {values['gain_error_low'] * 1e6:.1f}")
    print(f"gain_error_high_ppm = {values['gain_error_high'] * 1e6:.1f}")
    print(f"front_offset_low_na = {values['offset_low'] * 1e9:.3f}")
    print(f"front_offset_high_na = {values['offset_high'] * 1e9:.3f}")
    print(f"lsb_low_na = {values['lsb_low'] * 1e9:.4f}")
    print(f"lsb_high_na = {values['lsb_high'] * 1e9:.3f}")
    print(f"trim_zero_low_na = {values['trim_zero_low'] * 1e9:.4f}")
    print(f"c_int_pf = {values['c_int'] * 1e12:.4f}")
    print(f"latch_offset_mv = {values['latch_offset'] * 1e3:.4f}")
    print(f"decision_ns = {values['decision_ns']:.3f}")
    for code in CODES:
        label = f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"
        print(f"transistor_code_{label}_na = {transistors[code]:.3f}")
        print(f"model_code_{label}_na = {model[code]:.3f}")
    print(f"threshold_error_na = {worst:.3f}")


if __name__ == "__main__":
    main()
