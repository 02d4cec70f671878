#!/usr/bin/python3
# Trim code search

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys

KIT = "ihp-sg13g2"
RANGES = ((2.0, 0.010), (2.6, 0.007))
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
DEFAULT_VREF = 0.6
CODES = tuple(range(-8, 8))
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

OFFSET_SPAN = 0.04
OFFSET_STEPS = 8
THRESHOLD_SPAN = 0.01
THRESHOLD_STEPS = 6
TEST_SOURCE_RESISTANCE = 50e3
CLOCK_RISE = 37.5e-9
CLOCK_PERIOD = 50e-9
DECISION_DELAY = 6.25e-9
CYCLES = 2
MISSING = -9.0
# A transient that stops short of its end ("timestep too small", seen in a few of the
# mismatch samples during a latch decision) is run again once with its largest step held
# to RERUN_MAX_STEP; the rerun is tighter than the first run, never looser.
RERUN_MAX_STEP = 0.2e-9

# A failed gmin or source stepping attempt is followed by the next method, and a
# failure of the last one ends in an error line, so these warnings alone are no failure.
FATAL = re.compile(r"error|fatal|aborted|too small|failed|no such", re.IGNORECASE)
RECOVERED = re.compile(r"warning: (dynamic |true )?(gmin|source) stepping failed", re.IGNORECASE)
# The two lines ngspice prints for a transient that stops short, and the script's own
# line for the rerun that follows; each stop must be matched by one rerun.
STOPPED = re.compile(r"^doAnalyses: TRAN:\s+Timestep too small; time = \S+, timestep = \S+: .*$")
ABORTED = re.compile(r"^tran simulation\(s\) aborted\s*$")
RERUN = re.compile(r"^RERUN (\w+) (\S+)$", re.MULTILINE)


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class TrimResult:
    range_sel: int
    code: int
    offset_v: float
    code_threshold_v: float
    untrimmed_threshold_v: float
    trimmed_threshold_v: float
    trim_temp: float
    trim_vdd: float
    check_temp: float
    check_vdd: float
    ratios: dict
    cpu_s: float = 0.0
    reruns: int = 0


def range_value(range_sel):
    return RANGES[range_sel][0]


def target_threshold(range_sel):
    value, offset = RANGES[range_sel]
    return value * (1 - offset)


def pattern_of(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} outside -8..7")
    return code & 15


def code_of(pattern):
    if not 0 <= pattern <= 15:
        raise ValueError(f"trim pattern {pattern} outside 0..15")
    return pattern - 16 if pattern >= 8 else pattern


def tap_node(range_sel, code):
    return f"tap{range_sel}_{pattern_of(code)}"


def predicted_threshold(vref, offset, ratio):
    if ratio <= 0:
        raise ValueError(f"tap ratio {ratio} is not positive")
    return (vref + offset) / ratio


def choose_code(ratios, vref, offset, target):
    """The code whose predicted threshold lies nearest the target; the lower code wins a tie."""
    missing = [code for code in CODES if code not in ratios]
    if missing:
        raise ValueError(f"tap ratios missing for codes {missing}")
    return min(CODES, key=lambda code: abs(predicted_threshold(vref, offset, ratios[code]) - target))


def error_pct(threshold, range_sel):
    return abs(threshold - range_value(range_sel)) / range_value(range_sel) * 100


class Bisection:
    """Bisection for the edge of a rising step, the same rule the control script runs."""

    def __init__(self, low, high, steps):
        if not low < high:
            raise ValueError(f"empty search interval {low} .. {high}")
        if steps < 1:
            raise ValueError("a search needs at least one step")
        self.low, self.high, self.steps = low, high, steps
        self.lowest_high = None
        self.highest_low = None

    def points(self):
        for _ in range(self.steps):
            yield (self.low + self.high) / 2

    def record(self, point, high):
        if high:
            self.high = point
            self.lowest_high = point
        else:
            self.low = point
            self.highest_low = point

    def run(self, decide):
        for point in self.points():
            self.record(point, decide(point))
        if self.highest_low is None:
            self.record_end(self.low, decide(self.low), low_end=True)
        if self.lowest_high is None:
            self.record_end(self.high, decide(self.high), low_end=False)
        return self.edge()

    def record_end(self, point, high, low_end):
        if high == low_end:
            side = "low" if low_end else "high"
            raise TrimError(f"no edge inside the search interval: its {side} end at {point:.6g} decides {'high' if high else 'low'}")
        self.record(point, high)

    def edge(self):
        if self.highest_low is None or self.lowest_high is None:
            raise TrimError("the search did not bracket the edge")
        return (self.highest_low + self.lowest_high) / 2


def replay(trace, low, high, steps, tolerance):
    """Check a search run by the control script against the Python rule and return its edge.

    trace holds (point, high) pairs in the order they ran, end checks last.
    """
    search = Bisection(low, high, steps)
    if len(trace) < steps:
        raise TrimError(f"search stopped after {len(trace)} of {steps} steps")
    if len(trace) > steps + 2:
        raise TrimError(f"search ran {len(trace)} trials, at most {steps + 2} expected")
    for index, (point, high_decision) in enumerate(trace[:steps]):
        wanted = (search.low + search.high) / 2
        if abs(point - wanted) > tolerance:
            raise TrimError(f"step {index} ran at {point:.6g}, the rule asks for {wanted:.6g}")
        search.record(wanted, high_decision)
    for point, high_decision in trace[steps:]:
        low_end = search.highest_low is None and abs(point - search.low) <= tolerance
        high_end = search.lowest_high is None and abs(point - search.high) <= tolerance
        if not (low_end or high_end):
            raise TrimError(f"unexpected end check at {point:.6g}")
        search.record_end(search.low if low_end else search.high, high_decision, low_end)
    return search.edge()


def read_header(path):
    """Temperature, supply and reference set by a SPICE header."""
    values = {}
    with open(path) as handle:
        lines = handle.read().lower().splitlines()
    for line in lines:
        words = line.strip()
        match = re.match(r"^\.temp\s+([-+0-9.e]+)\s*$", words)
        if match:
            values["temp"] = parse_number(match.group(1), "temperature")
        if words.startswith(".param"):
            for name, number in re.findall(r"(\w+)\s*=\s*(\S+)", words):
                if name in ("vdd", "vref"):
                    values[name] = parse_number(number, name)
    return values


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TrimError("PDK_ROOT is not set")
    ngspice = os.path.join(root, KIT, "libs.tech", "ngspice")
    osdi = [os.path.join(ngspice, "osdi", name) for name in OSDI_FILES]
    for path in osdi:
        if not os.path.isfile(path):
            raise TrimError(f"model library {path} not found")
    return os.path.join(ngspice, "models"), osdi


def spiceinit_text():
    models, osdi = kit_paths()
    lines = ["* ngspice start-up for the trim search", "set num_threads=1", f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def sample_times():
    return [CLOCK_RISE + cycle * CLOCK_PERIOD + DECISION_DELAY for cycle in range(CYCLES)]


def clock_alter(vdd):
    delay = CLOCK_RISE - 50e-12
    return f"alter vclk pulse = [ 0 {vdd} {delay:.5e} 1e-10 1e-10 1.24e-08 5e-08 ]"


def search_block(name, apply_point, low_expression, high_expression, steps):
    """Control-script bisection; apply_point is the command that sets the point held in mid."""
    stop = sample_times()[-1] + 1e-9
    samples = "\n".join(
        f"  let d{index} = {MISSING}\n  meas tran d{index} find v(dec) at={time:.5e}" for index, time in enumerate(sample_times())
    )
    decisions = " ".join(f"$&d{index}" for index in range(CYCLES))
    last = f"d{CYCLES - 1}"
    trial = f"""  {apply_point}
  tran 2n {stop:.5e}
  if time[length(time) - 1] < {stop * (1 - 1e-6):.8e}
    echo "RERUN {name} $&mid"
    destroy all
    tran 2n {stop:.5e} 0 {RERUN_MAX_STEP:.3e}
  end
{samples}
  echo "STEP {name} $&mid {decisions}"
"""
    return f"""
* search {name}
let lo = {low_expression}
let hi = {high_expression}
let seen_lo = 0
let seen_hi = 0
let k = 0
while k < {steps}
  let mid = (lo + hi) / 2
{trial}  if {last} > half
    let hi = mid
    let seen_hi = 1
  else
    let lo = mid
    let seen_lo = 1
  end
  let k = k + 1
  destroy all
end
if seen_lo = 0
  let mid = lo
{trial}  destroy all
end
if seen_hi = 0
  let mid = hi
{trial}  destroy all
end
echo "RESULT {name} $&lo $&hi"
"""


def deck_text(header, netlist, range_sel, vref, trim, check):
    trim_temp, trim_vdd = trim
    check_temp, check_vdd = check
    codes = sorted(CODES)
    taps = [(code, tap_node(range_sel, code)) for code in codes]
    target = target_threshold(range_sel)
    span = THRESHOLD_SPAN * range_value(range_sel)

    declare = ["lo", "hi", "mid", "k", "seen_lo", "seen_hi", "half", "offset", "best", "besterr", "err", "numer", "b0", "b1", "b2", "b3", "pred_zero", "pred_best"]
    declare += [f"rt{pattern_of(code)}" for code in codes]

    choose = [f"let numer = {vref} + offset", f"let best = {pattern_of(codes[0])}", f"let besterr = abs(numer / rt{pattern_of(codes[0])} - {target})"]
    for code in codes[1:]:
        pattern = pattern_of(code)
        choose += [f"let err = abs(numer / rt{pattern} - {target})", "if err < besterr", f"  let best = {pattern}", "  let besterr = err", "end"]
    for pattern in range(16):
        bits = [(pattern >> bit) & 1 for bit in range(4)]
        choose += [f"if best = {pattern}"] + [f"  let b{bit} = {value}" for bit, value in enumerate(bits)] + [f"  let pred_best = numer / rt{pattern}", "end"]

    def set_supply(vdd):
        return "\n".join([f"alter vvdd dc = {vdd}", clock_alter(vdd), f"alter vrange dc = {range_sel * vdd}"])

    def set_trim(vdd, bits_expression):
        return "\n".join(f"alter vtrim{bit} dc = {bits_expression[bit]} * {vdd}" for bit in range(4))

    control = """
.control
set num_threads=1
set numdgt=12
""" + "\n".join(f"let {name} = 0" for name in declare) + f"""

* read the tap ratios at the trim conditions
option temp={trim_temp}
{set_supply(trim_vdd)}
{set_trim(trim_vdd, ['0'] * 4)}
alter vvout dc = {target}
op
print v(vout)
""" + "\n".join(f"print v(xdiv.{node})" for _, node in taps) + "\n" + "\n".join(
        f"let rt{pattern_of(code)} = v(xdiv.{node}) / v(vout)" for code, node in taps
    ) + f"""
destroy all
save v(dec)
let half = {trim_vdd} / 2

* measure the comparator offset through the test source
alter rlink = 1e12
alter rtest = {TEST_SOURCE_RESISTANCE}
{search_block('offset', f'alter vtest dc = {vref} + mid', -OFFSET_SPAN, OFFSET_SPAN, OFFSET_STEPS)}
let offset = (lo + hi) / 2

* choose the code
""" + "\n".join(choose) + f"""
let pred_zero = numer / rt0
echo "CODE $&best"
echo "PREDICTED $&pred_zero $&pred_best"

* check the thresholds at the check conditions
option temp={check_temp}
{set_supply(check_vdd)}
let half = {check_vdd} / 2
alter rtest = 1e12
alter rlink = 1
{set_trim(check_vdd, ['0'] * 4)}
{search_block('untrimmed', 'alter vvout dc = mid', f'pred_zero - {span}', f'pred_zero + {span}', THRESHOLD_STEPS)}
if best = 0
  echo "TRIMMED_AS_UNTRIMMED"
else
{set_trim(check_vdd, ['b0', 'b1', 'b2', 'b3'])}
{search_block('trimmed', 'alter vvout dc = mid', f'pred_best - {span}', f'pred_best + {span}', THRESHOLD_STEPS)}
end
echo "TRIM_DONE"
.endc
"""
    bench = f"""* Trim search, range {range_sel}
.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}
.option method=gear reltol=3e-5 klu

* Supply and clock
VVDD vdds 0 dc {trim_vdd}
RVDD vdds vdd 1
CVDD vdd 0 10p
VCLK clks 0 pulse(0 {trim_vdd} {CLOCK_RISE - 50e-12:.5e} 100p 100p 12.4n 50n)
RCLK clks clk 100

* Reference and output under test
VREF refs 0 dc {vref}
RREF refs inn 5k
CREF inn 0 1p
VVOUT vouts 0 dc {target}
RVOUT vouts vout 100

* Select pins
VRANGE ranges 0 dc {range_sel * trim_vdd}
RRANGE ranges range 1k
""" + "".join(f"VTRIM{bit} trims{bit} 0 dc 0\nRTRIM{bit} trims{bit} trim{bit} 1k\n" for bit in range(4)) + f"""
* Divider and comparator
XDIV vout tap range trim3 trim2 trim1 trim0 vdd 0 divider
RLINK tap inp 1
VTEST tests 0 dc {vref}
RTEST tests inp 1e12
XCMP inp inn clk dec vdd 0 comparator
CDEC dec 0 10f

* Start every transient with the comparator's output latch holding a low decision.
* Left to the operating point, its NAND latch solves to its metastable point and
* falls at a time set by the solver, not by the die.
.ic v(xcmp.q)=0
"""
    return bench + control + ".end\n"


def parse_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"garbled {what}: {text!r}") from None


def read_traces(text, supplies):
    """Trials of every search in the log as (point, decided high) pairs, by search name."""
    traces = {}
    for name, point, decisions in re.findall(r"^STEP (\w+) (\S+) (.+)$", text, re.MULTILINE):
        if name not in supplies:
            raise TrimError(f"unknown search {name} in the ngspice output")
        levels = [parse_number(word, f"{name} decision") for word in decisions.split()]
        if len(levels) != CYCLES:
            raise TrimError(f"{name} trial holds {len(levels)} decisions, expected {CYCLES}")
        supply = supplies[name]
        for level in levels:
            if not -0.1 * supply <= level <= 1.1 * supply:
                raise TrimError(f"{name} decision level {level} V is not a logic level")
        traces.setdefault(name, []).append((parse_number(point, f"{name} point"), levels[-1] > supply / 2))
    return traces


def parse_output(text, range_sel, vref, trim_vdd, check_vdd):
    """Turn the ngspice log into a result; every figure must be present and consistent."""
    reruns = len(RERUN.findall(text))
    stops = aborts = 0
    for line in text.splitlines():
        if STOPPED.match(line.strip()):
            stops += 1
        elif ABORTED.match(line.strip()):
            aborts += 1
        elif FATAL.search(line) and not RECOVERED.search(line):
            raise TrimError(f"ngspice reported: {line.strip()}")
    if not stops == aborts == reruns:
        raise TrimError(f"{stops} stopped transients, {aborts} aborted and {reruns} reruns do not match: a rerun stopped too, or a stop was not rerun")
    if "TRIM_DONE" not in text:
        raise TrimError("ngspice stopped before the end of the trim script")

    def value(name):
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise TrimError(f"{name} missing from the ngspice output")
        return parse_number(match.group(1), name)

    vout = value("v(vout)")
    if vout <= 0:
        raise TrimError(f"output voltage {vout} at the operating point")
    ratios = {code: value(f"v(xdiv.{tap_node(range_sel, code)})") / vout for code in CODES}
    for code, ratio in ratios.items():
        if not 0 < ratio < 1:
            raise TrimError(f"tap ratio {ratio} for code {code} is outside 0 .. 1")

    traces = read_traces(text, {"offset": trim_vdd, "untrimmed": check_vdd, "trimmed": check_vdd})

    def edge(name, low, high, steps, tolerance):
        if name not in traces:
            raise TrimError(f"no {name} search in the ngspice output")
        return replay(traces[name], low, high, steps, tolerance)

    offset = edge("offset", -OFFSET_SPAN, OFFSET_SPAN, OFFSET_STEPS, 1e-6)
    target = target_threshold(range_sel)
    code = choose_code(ratios, vref, offset, target)
    script_code = code_of(int(round(value_after(text, "CODE"))))
    if script_code != code:
        gap = abs(abs(predicted_threshold(vref, offset, ratios[code]) - target) - abs(predicted_threshold(vref, offset, ratios[script_code]) - target))
        if gap > 1e-5:
            raise TrimError(f"control script chose code {script_code}, the arithmetic gives {code}")
        code = script_code
    span = THRESHOLD_SPAN * range_value(range_sel)
    zero = predicted_threshold(vref, offset, ratios[0])
    best = predicted_threshold(vref, offset, ratios[code])
    untrimmed = edge("untrimmed", zero - span, zero + span, THRESHOLD_STEPS, 1e-4)
    if code == 0:
        if "TRIMMED_AS_UNTRIMMED" not in text or "trimmed" in traces:
            raise TrimError("code 0 chosen, but the trimmed search did not reuse the untrimmed one")
        trimmed = untrimmed
    else:
        trimmed = edge("trimmed", best - span, best + span, THRESHOLD_STEPS, 1e-4)
    return code, offset, best, untrimmed, trimmed, ratios


def value_after(text, label):
    match = re.search(rf"^{label} (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise TrimError(f"{label} line missing from the ngspice output")
    return parse_number(match.group(1), label)


def run_trim(header, netlist, range_sel, workdir, vref=None, trim_temp=TRIM_TEMP, trim_vdd=TRIM_VDD, check_temp=None, check_vdd=None):
    """Choose the trim code of one die and measure its thresholds in one ngspice session."""
    if range_sel not in (0, 1):
        raise ValueError(f"range {range_sel} is not 0 or 1")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise TrimError(f"{path} not found")
    settings = read_header(header)
    vref = settings.get("vref", DEFAULT_VREF) if vref is None else vref
    if check_temp is None:
        if "temp" not in settings:
            raise TrimError(f"{header} sets no .temp and no check temperature was given")
        check_temp = settings["temp"]
    if check_vdd is None:
        if "vdd" not in settings:
            raise TrimError(f"{header} sets no vdd and no check supply was given")
        check_vdd = settings["vdd"]

    # Prepare the work folder
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit_text())
    deck = os.path.join(workdir, f"trim_range{range_sel}.cir")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, range_sel, vref, (trim_temp, trim_vdd), (check_temp, check_vdd)))

    # Run ngspice
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = process.stdout + process.stderr
    with open(os.path.join(workdir, f"trim_range{range_sel}.log"), "w") as handle:
        handle.write(log)
    if process.returncode != 0:
        raise TrimError(f"ngspice exited with code {process.returncode}, see {workdir}")

    # Read the figures
    code, offset, best, untrimmed, trimmed, ratios = parse_output(log, range_sel, vref, trim_vdd, check_vdd)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    reruns = len(RERUN.findall(log))
    return TrimResult(range_sel, code, offset, best, untrimmed, trimmed, trim_temp, trim_vdd, check_temp, check_vdd, ratios, cpu, reruns)


def result_lines(result):
    return [
        f"code = {result.code}",
        f"offset_mv = {result.offset_v * 1e3:.4f}",
        f"code_threshold_v = {result.code_threshold_v:.6f}",
        f"untrimmed_threshold_v = {result.untrimmed_threshold_v:.6f}",
        f"trimmed_threshold_v = {result.trimmed_threshold_v:.6f}",
        f"untrimmed_error_pct = {error_pct(result.untrimmed_threshold_v, result.range_sel):.4f}",
        f"trimmed_error_pct = {error_pct(result.trimmed_threshold_v, result.range_sel):.4f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the trim code of one die and check its thresholds.")
    parser.add_argument("header", help="SPICE header with corner libraries, .temp, vdd and an optional seed")
    parser.add_argument("netlist", help="file holding the divider and comparator subcircuits")
    parser.add_argument("range_sel", type=int, choices=(0, 1))
    parser.add_argument("workdir")
    parser.add_argument("--vref", type=float, help="reference voltage, default the header's vref or 0.6 V")
    parser.add_argument("--check-temp", type=float, help="temperature of the threshold checks, default the header's")
    parser.add_argument("--check-vdd", type=float, help="supply of the threshold checks, default the header's")
    parser.add_argument("--check-at-trim", action="store_true", help="check at 27 C and 1.2 V as well")
    args = parser.parse_args(argv)

    check_temp, check_vdd = args.check_temp, args.check_vdd
    if args.check_at_trim:
        check_temp, check_vdd = TRIM_TEMP, TRIM_VDD
    print(f"trim search, range {args.range_sel}, work folder {args.workdir}", file=sys.stderr)
    try:
        result = run_trim(args.header, args.netlist, args.range_sel, args.workdir, args.vref, check_temp=check_temp, check_vdd=check_vdd)
    except (TrimError, ValueError, OSError) as problem:
        print(f"trim search failed: {problem}", file=sys.stderr)
        return 1
    print(f"done in {result.cpu_s:.1f} s of ngspice CPU time, {result.reruns} transients run again", file=sys.stderr)
    for line in result_lines(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
