#!/usr/bin/python3
# Divider netlist generator

import argparse
import itertools
import sys

VREF = 0.6
RANGES = ((2.0, 0.010), (2.6, 0.007))
TOTAL_UNITS = 180.5
UNIT_W = "0.5u"
UNIT_L = "3.3u"
UNIT_LENGTH = 3.3
SHEET_OHMS_PER_UM = 3238.1  # rhigh w=0.5u at tt, 27 C, from operating points at l=3.3u and 33u
CONTACT_OHMS = 321.0  # both heads of one rhigh w=0.5u at tt, 27 C, same points
CAP_DENSITY = 1.5e-15  # F per um2
TAP_CAPACITANCE = 1.8e-12
UNIT_CAPACITANCE = 0.42e-15  # kit model, unit to substrate
TAP_WIRE_CAPACITANCE = 1e-15
SWITCH_W = "0.8u"
TREE_CAPACITANCE = 240e-15  # tree and comparator input, from an AC simulation at tt
LARGEST_GROUP = 6
GROUPS_PER_STEP = 2
TOLERANCE = 0.0005
TREE_SELECTS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "RANGE")
TREE_PREFIXES = ("a", "b", "c")


def signed_code(pattern):
    return pattern - 16 if pattern >= 8 else pattern


def target_threshold(range_sel, code):
    value, offset = RANGES[range_sel]
    return value * (1 - offset + code / 100)


def ideal_ratio(range_sel, pattern):
    return VREF / target_threshold(range_sel, signed_code(pattern))


def taps_by_ratio():
    keys = [(range_sel, pattern) for range_sel in (0, 1) for pattern in range(16)]
    return sorted(keys, key=lambda key: ideal_ratio(*key))


def fractions():
    """Fractional resistances made of parallel groups of units, with their unit count."""
    table = {0.0: (0, ())}
    for count in range(1, GROUPS_PER_STEP + 1):
        for groups in itertools.combinations_with_replacement(range(2, LARGEST_GROUP + 1), count):
            value = sum(1 / size for size in groups)
            if value >= 1:
                continue
            cost = sum(groups)
            if value not in table or table[value][0] > cost:
                table[value] = (cost, groups)
    return table


def cheapest_step(start, goal, total, ratio, table):
    """Series units and parallel groups that move the tap from start to near goal."""
    best = None
    for value, (cost, groups) in table.items():
        whole = int(goal - start - value)
        for series in (whole, whole + 1):
            if series < 0:
                continue
            position = start + series + value
            error = abs(position / total / ratio - 1)
            if error > TOLERANCE:
                continue
            candidate = (series + cost, error, series, groups, position)
            if best is None or candidate[:2] < best[:2]:
                best = candidate
    return best


def design(total=TOTAL_UNITS):
    """Place every tap; return the string as steps from VSS up and the tap positions."""
    table = fractions()
    steps = []
    positions = {}
    position = 0.0
    for key in taps_by_ratio():
        ratio = ideal_ratio(*key)
        step = cheapest_step(position, ratio * total, total, ratio, table)
        if step is None:
            raise ValueError(f"no step reaches tap {key} within {TOLERANCE:.3%}")
        _, _, series, groups, position = step
        steps.append((series, groups, key))
        positions[key] = position
    top = total - position
    for value, (cost, groups) in sorted(table.items(), key=lambda item: item[1][0]):
        series = round(top - value)
        if series >= 0 and abs(series + value - top) < 1e-9:
            steps.append((series, groups, None))
            return steps, positions
    raise ValueError(f"the top section of {top} units cannot be built")


def quantisation_errors(total=TOTAL_UNITS):
    _, positions = design(total)
    return {key: position / total / ideal_ratio(*key) - 1 for key, position in positions.items()}


def unit_count(steps):
    return sum(series + sum(groups) for series, groups, _ in steps)


def tap_node(range_sel, pattern):
    return f"tap{range_sel}_{pattern}"


def series_length(count):
    """Drawn length of one rhigh that equals count units in series at the typical corner."""
    return count * UNIT_LENGTH + (count - 1) * CONTACT_OHMS / SHEET_OHMS_PER_UM


def string_lines(steps):
    lines = [
        "* Build the string from VSS upwards",
        f"* The unit is rhigh w={UNIT_W} l={UNIT_L}, about 11.0 kohm at the typical corner, and the",
        f"* string holds {TOTAL_UNITS} units of resistance, 2.0 Mohm for 1.3 uA at 2.6 V. Groups of",
        "* equal units in parallel set the fine tap spacing, so every ratio is within 0.05 % of",
        "* its target with about a fifth of the units a plain series string would need. The",
        "* minimum width keeps the string's own capacitance to the substrate small.",
        "* Each run of units in series is one device, lengthened by the contacts it leaves out,",
        "* and each parallel group is one unit with m, so the whole-circuit benches carry",
        f"* {sum((1 if series else 0) + len(groups) for series, groups, _ in steps)} devices instead of {unit_count(steps)} unit instances. The string differs from its units by",
        "* less than 0.1 % in tap ratio at the resistor corners, which the trim takes out, and",
        "* a group's units share one mismatch draw, which overstates its mismatch.",
    ]
    below = "VSS"
    node_index = 0
    device_index = 0
    for step_index, (series, groups, key) in enumerate(steps):
        elements = ([series] if series else []) + [-size for size in groups]
        if not elements:
            raise ValueError("a step of the string holds no unit")
        for element_index, element in enumerate(elements):
            last = element_index == len(elements) - 1
            if last and key is not None:
                above = tap_node(*key)
            elif last and step_index == len(steps) - 1:
                above = "VOUT"
            else:
                node_index += 1
                above = f"s{node_index}"
            device_index += 1
            if element > 0:
                length = series_length(element)
                lines.append(f"XR{device_index} {above} {below} VSS rhigh w={UNIT_W} l={length:.4f}u ; "
                             f"{element} unit{'s' if element > 1 else ''} in series")
            else:
                lines.append(f"XR{device_index} {above} {below} VSS rhigh w={UNIT_W} l={UNIT_L} m={-element} ; "
                             f"{-element} units in parallel")
            below = above
    return lines


def string_wire_lines():
    lines = [
        "",
        "* Add estimated wire loads on the string",
        "* These values are estimates, not extracted. Each tap wire runs about 10 um to its",
        "* leaf switch.",
    ]
    for key in taps_by_ratio():
        lines.append(f"CWT{key[0]}_{key[1]} {tap_node(*key)} VSS 1f")
    lines.append("CWVOUT VOUT VSS 5f")
    return lines


def section_units(steps):
    """Unit instances below the lowest tap, between the taps, and above the highest tap."""
    counts = [sum(steps[0][1]) + steps[0][0], 0, steps[-1][0] + sum(steps[-1][1])]
    for series, groups, _ in steps[1:-1]:
        counts[1] += series + sum(groups)
    return counts


def compensation(steps, positions):
    """Capacitors across the top, tap and bottom sections of the string, in farads.

    In the band where the string is still resistive but its own capacitance draws
    current, that current is collected at the section ends. Each capacitor is sized so
    that the end nodes keep their DC ratios with this load included.
    """
    keys = taps_by_ratio()
    ratio_high = positions[keys[-1]] / TOTAL_UNITS
    ratio_low = positions[keys[0]] / TOTAL_UNITS
    span = ratio_high - ratio_low
    bottom_units, tap_units, top_units = section_units(steps)
    top_load = top_units * UNIT_CAPACITANCE
    tap_load = tap_units * UNIT_CAPACITANCE + len(keys) * TAP_WIRE_CAPACITANCE + TREE_CAPACITANCE
    bottom_load = bottom_units * UNIT_CAPACITANCE
    load_high = top_load * (1 / 6 + ratio_high / 3) + tap_load * (ratio_high / 2 - span / 6)
    load_low = tap_load * (ratio_high / 2 - span / 3) + bottom_load * ratio_low / 3
    middle = TAP_CAPACITANCE
    top = (middle * span + load_high) / (1 - ratio_high)
    bottom = (middle * span - load_low) / ratio_low
    return top, middle, bottom


def compensation_lines(steps, positions):
    keys = taps_by_ratio()
    top, middle, bottom = compensation(steps, positions)
    sections = (
        ("XCTOP", "VOUT", tap_node(*keys[-1]), top),
        ("XCMID", tap_node(*keys[-1]), tap_node(*keys[0]), middle),
        ("XCBOT", tap_node(*keys[0]), "VSS", bottom),
    )
    lines = [
        "",
        "* Compensate the string",
        "* The capacitors follow the resistance of the sections they span, corrected for the",
        "* string's own capacitance, so the taps follow VOUT at once instead of through the",
        "* string's RC of about 100 ns, and comparator kicks land on picofarads.",
    ]
    for name, plus, minus, capacitance in sections:
        side = (capacitance / CAP_DENSITY) ** 0.5
        lines.append(f"{name} {plus} {minus} cap_cmim w={side:.2f}u l={side:.2f}u ; {capacitance * 1e12:.3f} pF")
    return lines


def inverter_lines():
    lines = ["", "* Invert the select pins"]
    for pin in TREE_SELECTS:
        name = pin.lower()
        lines.append(f"XMIN_{pin} {name}_n {pin} VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static select, drives only switch gates")
        lines.append(f"XMIP_{pin} {name}_n {pin} VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static select, speed does not matter")
    return lines


def gate_pair(name, low, high, out, select):
    complement = f"{select.lower()}_n"
    return [
        f"XMN{name}L {low} {complement} {out} VSS sg13_lv_nmos w={SWITCH_W} l=0.13u ; wide, the tap sits mid-rail where a switch is weakest",
        f"XMP{name}L {low} {select} {out} VDD sg13_lv_pmos w={SWITCH_W} l=0.13u ; wide for the same reason",
        f"XMN{name}H {high} {select} {out} VSS sg13_lv_nmos w={SWITCH_W} l=0.13u ; wide, the tap sits mid-rail where a switch is weakest",
        f"XMP{name}H {high} {complement} {out} VDD sg13_lv_pmos w={SWITCH_W} l=0.13u ; wide for the same reason",
    ]


def tree_lines():
    lines = []
    inputs = {range_sel: [tap_node(range_sel, pattern) for pattern in range(16)] for range_sel in (0, 1)}
    for level, select in enumerate(TREE_SELECTS[:4]):
        lines += ["", f"* Select by {select}"]
        for range_sel in (0, 1):
            outputs = []
            for pair in range(len(inputs[range_sel]) // 2):
                out = f"{TREE_PREFIXES[level]}{range_sel}_{pair}" if level < 3 else f"d{range_sel}"
                low, high = inputs[range_sel][2 * pair], inputs[range_sel][2 * pair + 1]
                lines += gate_pair(f"{level + 1}_{range_sel}_{pair}", low, high, out, select)
                outputs.append(out)
            inputs[range_sel] = outputs
    lines += ["", "* Select by RANGE"]
    lines += gate_pair("5", "d0", "d1", "TAP", "RANGE")
    return lines


def tree_wire_lines():
    lines = [
        "",
        "* Add estimated wire loads on the tree",
        "* These values are estimates, not extracted. Inner nodes are short local wires, and TAP",
        "* runs about 30 um to the comparator.",
    ]
    for range_sel in (0, 1):
        for prefix, count in zip(TREE_PREFIXES, (8, 4, 2)):
            for index in range(count):
                node = f"{prefix}{range_sel}_{index}"
                lines.append(f"CW{node} {node} VSS 0.5f")
        lines.append(f"CWd{range_sel} d{range_sel} VSS 0.5f")
    lines.append("CWTAP TAP VSS 3f")
    return lines


def netlist():
    steps, positions = design()
    lines = [
        "* Feedback divider",
        "* Generated by tools/gen_divider.py, edit the generator instead of this file.",
        "",
        ".subckt divider VOUT TAP RANGE TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS",
        "",
    ]
    lines += string_lines(steps)
    lines += string_wire_lines()
    lines += compensation_lines(steps, positions)
    lines += inverter_lines()
    lines += tree_lines()
    lines += tree_wire_lines()
    lines += ["", ".ends divider", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the divider subcircuit.")
    parser.add_argument("output", help="netlist to write, normally circuit/divider.sp")
    args = parser.parse_args()

    # Report the tap placement
    steps, positions = design()
    errors = quantisation_errors()
    for key in taps_by_ratio():
        print(f"range {key[0]} code {signed_code(key[1]):+d}: {positions[key]:.4f} of {TOTAL_UNITS} units, error {errors[key]:+.4%}")
    print(f"{unit_count(steps)} units in the string")

    # Write the netlist
    with open(args.output, "w") as handle:
        handle.write(netlist())
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
