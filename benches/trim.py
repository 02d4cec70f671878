#!/usr/bin/python3
# Trim bench

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import trim_search  # noqa: E402


def setting(name, convert=str, required=True):
    text = os.environ.get(name, "").strip()
    if not text:
        if required:
            raise trim_search.TrimError(f"{name} is not set")
        return None
    try:
        return convert(text)
    except ValueError:
        raise trim_search.TrimError(f"{name} holds {text!r}, not a {convert.__name__}") from None


def main():
    try:
        # Read the sign-off settings
        header = setting("SIGNOFF_HEADER")
        netlist = setting("SIGNOFF_NETLIST")
        workdir = setting("SIGNOFF_DIR")
        range_sel = setting("SIGNOFF_RANGE_SEL", float)
        check_vdd = setting("SIGNOFF_VDD", float)
        check_temp = setting("SIGNOFF_TEMP", float)
        vref = setting("SIGNOFF_VREF", float)
        corner = setting("SIGNOFF_CORNER")
        seed = setting("SIGNOFF_SEED", required=False)
        if range_sel not in (0, 1):
            raise trim_search.TrimError(f"SIGNOFF_RANGE_SEL is {range_sel}, not 0 or 1")
        range_sel = int(range_sel)
        sample = f"sample {seed}" if seed else "no mismatch"
        print(f"trim bench: {corner}, range {range_sel}, {sample}, checks at {check_temp:g} C and {check_vdd:g} V", file=sys.stderr)

        # Trim at 27 C and 1.2 V, check at the corner
        result = trim_search.run_trim(header, netlist, range_sel, workdir, vref, check_temp=check_temp, check_vdd=check_vdd)
    except (trim_search.TrimError, ValueError, OSError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"trim bench: code {result.code:+d}, {result.cpu_s:.1f} s of ngspice CPU time, {result.reruns} transients run again with a shorter step", file=sys.stderr)
    for line in trim_search.result_lines(result):
        print(line)
    print(f"cpu_s = {result.cpu_s:.2f}")
    print(f"reruns = {result.reruns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
