"""Channel model parameters from the logs of the block runs."""

import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRIM = re.compile(r"^\s*trim_(low|high)\s+(-?\d+)\s+(\S+)\s*$")

# I_P step of the front-end deck, A
FRONT_END_STEP = {"low": 100e-9, "high": 1e-6}
# mid-scale column current of the front-end deck, A
FRONT_END_MID = {"low": 510e-9, "high": 5.1e-6}


class ParameterError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ParameterError(f"{where}: '{text}' is not a finite number")
    return value


def figures(log_text, where):
    """Every "name = number" line of a log, each name with the values printed under it."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(number(match[2], f"{where}, {match[1]}"))
    return found


def need(found, name, where):
    """The one value printed under a name."""
    if name not in found:
        raise ParameterError(f"{where}: no figure {name}")
    if len(set(found[name])) != 1:
        raise ParameterError(f"{where}: {name} printed with different values {found[name]}")
    return found[name][0]


def front_end(log_text):
    """Mirror gain error and the front end's own offset current of each range.

    The deck prints the current into X at mid-scale with equal columns, and again with I_P raised by
    one step. That current is I_N - I_P*(1 + gain error) + offset.
    """
    found = figures(log_text, "front end")
    result = {}
    for scale in ("low", "high"):
        mid = need(found, f"{scale}_mid_na", "front end") * 1e-9
        step = need(found, f"{scale}_step_na", "front end") * 1e-9
        gain_error = -(step - mid) / FRONT_END_STEP[scale] - 1.0
        result[f"gain_error_{scale}"] = gain_error
        result[f"offset_{scale}"] = mid + FRONT_END_MID[scale] * (1.0 + gain_error) - FRONT_END_MID[scale]
    return result


def trim_dac(log_text):
    """LSB and code-0 current of each range: the least-squares slope through the code-0 current."""
    currents = {"low": {}, "high": {}}
    for line in log_text.splitlines():
        match = TRIM.match(line)
        if match:
            code = int(match[2])
            if code in currents[match[1]]:
                raise ParameterError(f"trim DAC: code {code} of the {match[1]} range printed twice")
            currents[match[1]][code] = number(match[3], f"trim DAC, {match[1]} code {code}") * 1e-9
    result = {}
    for scale, table in currents.items():
        missing = [code for code in range(-15, 16) if code not in table]
        if missing:
            raise ParameterError(f"trim DAC: {scale} range lacks codes {missing}")
        zero = table[0]
        slope = sum(code * (table[code] - zero) for code in table) / sum(code * code for code in table)
        result[f"lsb_{scale}"] = slope
        result[f"trim_zero_{scale}"] = zero
    return result


# difference of the two windows' integrated currents in the integration deck, A
INTEGRATION_STEP = 60e-9


def integration(log_text):
    """Capacitance on X: the change of current between the two windows over the change of slope."""
    found = figures(log_text, "integration")
    plus = need(found, "slope_plus", "integration")
    minus = need(found, "slope_minus", "integration")
    if plus <= minus:
        raise ParameterError(f"integration: X did not rise faster with more I_N ({plus} against {minus} V/s)")
    return {"c_int": INTEGRATION_STEP / (plus - minus)}


def latch(decision_log, offset_log):
    decision = figures(decision_log, "latch decision")
    offset = figures(offset_log, "latch offset")
    return {
        "decision_ns": need(decision, "decision_cm450_ns", "latch decision"),
        "latch_offset": need(offset, "offset_mv", "latch offset") * 1e-3,
    }


def integrator(reset_log):
    found = figures(reset_log, "integrator reset")
    return {
        "v_reset": need(found, "vrst_idle_v", "integrator reset"),
        "xy_reset": need(found, "xy_reset_mv", "integrator reset") * 1e-3,
    }


def catches(levels_log):
    found = figures(levels_log, "catch levels")
    return {
        "catch_low": need(found, "catch_low_hold_v", "catch levels"),
        "catch_high": need(found, "catch_high_peak_v", "catch levels"),
    }


def channel_thresholds(log_text, codes):
    """Measured I_P - I_N at the trip point for each code, in the order the deck ran them."""
    thresholds = []
    code = None
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match[1] == "offset_na":
            if code is not None:
                raise ParameterError("channel: two thresholds without a code between them")
            code = number(match[2], "channel, offset_na")
        elif match[1] == "trim_code":
            if code is None:
                raise ParameterError("channel: a code without its threshold")
            thresholds.append((int(round(number(match[2], "channel, trim_code"))), code))
            code = None
    found = [entry[0] for entry in thresholds]
    if found != list(codes):
        raise ParameterError(f"channel: thresholds for codes {found}, expected {list(codes)}")
    return {entry[0]: entry[1] for entry in thresholds}


def worst_difference(model, transistors):
    """Model minus transistors at the code where the two differ most, with its sign."""
    if set(model) != set(transistors) or not model:
        raise ParameterError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    worst = None
    for code in sorted(model):
        difference = model[code] - transistors[code]
        if worst is None or abs(difference) > abs(worst):
            worst = difference
    return worst
