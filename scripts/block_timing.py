# ------------------------------------------------------------------------------------------------
# block_timing.py: the routed block's clock period limits per corner
# ------------------------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import compare_kit

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "signoff" / "ebret.toml"
LIMITS = REPO / "signoff" / "ebret.limits.toml"
BLOCK = REPO / "build" / "block" / "shift8"
DYNAMIC_HOLD = REPO / "build" / "dynamic_hold" / "HLRFF_X1.txt"

# A period far above any path, so that the slack read back is the period minus the path's need.
PROBE_NS = 100.0

TCL = """\
read_liberty {lib}
read_verilog {netlist}
link_design {design}
read_spef {spef}
create_clock -name clock -period {period} [get_ports CLK]
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay  0 -clock clock $inputs
set_output_delay 0 -clock clock [all_outputs]
set registers [all_registers -clock_pins]
set data      [all_registers -data_pins]
foreach {{kind from delay}} {{register_setup registers max register_hold registers min input_setup inputs max input_hold inputs min}} {{
  set paths [find_timing_paths -from [set $from] -to $data -path_delay $delay -group_path_count 1]
  if {{[llength $paths] != 1}} {{ puts "block_timing: $kind paths [llength $paths]"; exit 1 }}
  set path [lindex $paths 0]
  # pins run from the end point back to the clock port or the input, so a register's clock pin
  # is second last
  set pins [[$path path] pins]
  set start [expr {{$from eq "registers" ? [lindex $pins end-1] : [lindex $pins end]}}]
  puts "block_timing: $kind slack [sta::format_time [$path slack] 6] from [get_full_name $start] to [get_full_name [$path pin]]"
}}
puts "block_timing: done"
"""

SLACK = re.compile(r"^block_timing: ((?:register|input)_(?:setup|hold)) slack (-?\d+(?:\.\d+)?) from (\S+) to (\S+)$", re.M)


class TimingError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Hand bounds
# ------------------------------------------------------------------------------------------------
# Every register path of the block is HLRFF_X1 CLK to Q, INV_X1 A to Y and CECG2_X1 A to Y into
# a D, then D's setup. The sum of the Liberty's entries for the slower edge at the least slew and
# load of its index (18.6 ps, 1 fF) bounds the path from below. Each net of these paths carries
# a few gates and a few fF of wire, well below 23.4 fF, and every slew stays under 174 ps, so
# the entries at that point bound it from above. The least period OpenSTA finds must lie
# between the two sums. Their ratio was under 2 with revision B, so a factor of two or a swapped
# edge showed. Revision C's single output inverter makes CLK to Q depend more on the load, the
# ratio is 2.26 at typ, and a period halved by a fault could still pass (signoff/pending).
LOWER = compare_kit.delay_point(0.0186, 0.001)
UPPER = compare_kit.delay_point(0.174, 0.0234)
STAGES = (("HLRFF_X1", "Q", "CLK", "rising_edge"),
          ("INV_X1", "Y", "A", "combinational"),
          ("CECG2_X1", "Y", "A", "three_state_enable"))


def stage_delay(library, cell, output, related, timing_type, point):
    where = f"{library.path}: cell {cell}, pin {output}, timing related to {related}"
    arcs = [arc for arc in library.pin(cell, output).children("timing")
            if related in compare_kit.related(arc) and arc.simple.get("timing_type") == timing_type]
    arc = compare_kit.choose(arcs, f"{timing_type} timing related to {related}", where)
    return max(library.entry(compare_kit.child(arc, kind, where), point, where) for kind in ("cell_rise", "cell_fall"))


def setup_times(library):
    where = f"{library.path}: cell HLRFF_X1, pin D"
    arcs = [arc for arc in library.pin("HLRFF_X1", "D").children("timing")
            if arc.simple.get("timing_type") == "setup_rising"]
    arc = compare_kit.choose(arcs, "setup_rising timing", where)
    return [library.entry(compare_kit.child(arc, kind, where), compare_kit.CONSTRAINT, where)
            for kind in ("rise_constraint", "fall_constraint")]


def hand_bounds(lib):
    """Least and greatest register path, in ns, from the Liberty's tables alone."""
    try:
        library = compare_kit.read_library(lib)
        low = sum(stage_delay(library, *stage, LOWER) for stage in STAGES)
        high = sum(stage_delay(library, *stage, UPPER) for stage in STAGES)
        setup = setup_times(library)
    except compare_kit.CompareError as error:
        raise TimingError(str(error))
    return low + min(setup), high + max(setup)


# ------------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------------
def corners(config=CONFIG, limits=LIMITS):
    """Corner name to its Liberty file, in the order of the specification."""
    try:
        named = {c["name"]: c.get("lib", []) for c in tomllib.loads(config.read_text()).get("corner", [])}
        order = [c["name"] for c in tomllib.loads(limits.read_text()).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TimingError(f"corners: {error}")
    if not order:
        raise TimingError(f"{limits}: no corner")
    found = {}
    for name in order:
        libs = named.get(name)
        if not libs or len(libs) != 1:
            raise TimingError(f"{config}: corner {name} needs one Liberty file")
        found[name] = REPO / libs[0]
    return found


# ------------------------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------------------------
def parse(text, period=PROBE_NS):
    """Least period and hold slack of the register and input paths from one run's output, in ns."""
    if "block_timing: done" not in text:
        raise TimingError("the run did not finish: " + (text.strip().splitlines() or ["no output"])[-1])
    found = {kind: (float(slack), start, end) for kind, slack, start, end in SLACK.findall(text)}
    kinds = {"register_setup", "register_hold", "input_setup", "input_hold"}
    if set(found) != kinds:
        raise TimingError(f"the run printed {sorted(found) or 'no'} slack, not {sorted(kinds)}")
    result = {}
    for group in ("register", "input"):
        setup, start, end = found[f"{group}_setup"]
        result[group] = {"period": period - setup, "hold_slack": found[f"{group}_hold"][0],
                         "from": start, "to": end}
    return result


def run_corner(name, lib, block, design, work):
    for path in (lib, block / "6_final.v", block / "6_final.spef"):
        if not path.is_file():
            raise TimingError(f"{path}: missing")
    work.mkdir(parents=True, exist_ok=True)
    script = work / f"{name}.tcl"
    script.write_text(TCL.format(lib=lib, netlist=block / "6_final.v", design=design,
                                 spef=block / "6_final.spef", period=PROBE_NS))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise TimingError("sta is not on PATH")
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TimingError(f"sta at {name} exited {done.returncode}; see {work / (name + '.log')}")
    return parse(done.stdout)


def dynamic_hold(path=DYNAMIC_HOLD):
    """Longest clock-high and clock-low times of HLRFF_X1 at the leakiest corner, in us."""
    if not path.is_file():
        raise TimingError(f"{path}: missing (make build/dynamic_hold/HLRFF_X1.txt)")
    limits = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^clock_(high|low)_max_us = (\d+(?:\.\d+)?)$", line.strip())
        if match:
            limits[match.group(1)] = float(match.group(2))
    if set(limits) != {"high", "low"}:
        raise TimingError(f"{path}: no clock_high_max_us and clock_low_max_us lines")
    return limits


def report(results, limits, bounds):
    """Lines of the report and whether every hold slack is met and every register period is
    within its hand bounds."""
    lines, failures = [], []
    for name, groups in results.items():
        for group, result in groups.items():
            lines.append(f"{name:5s} {group:8s} least period {result['period']:.3f} ns, hold slack "
                         f"{result['hold_slack']:.3f} ns, from {result['from']} to {result['to']}")
            if result["hold_slack"] < 0:
                failures.append(f"FAIL {group} hold at {name}")
        low, high = bounds[name]
        lines.append(f"{name:5s} register path by hand from the Liberty {low:.3f} to {high:.3f} ns")
        if not low <= groups["register"]["period"] <= high:
            failures.append(f"FAIL {name} register period outside its hand bounds")
    longest = 2 * min(limits.values())
    lines.append(f"longest period at half duty {longest:.3f} us: clock high at most {limits['high']:.4f} us, "
                 f"low at most {limits['low']:.4f} us (HLRFF_X1 dynamic hold)")
    lines += failures
    lines.append(f"block_timing: {'FAIL' if failures else 'PASS'}")
    return lines, not failures


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="The routed block's clock period limits per corner.")
    parser.add_argument("--design", default="shift8")
    parser.add_argument("--block", type=Path, default=BLOCK)
    parser.add_argument("--work", type=Path, default=REPO / "build" / "block_timing")
    parser.add_argument("--dynamic-hold", type=Path, default=DYNAMIC_HOLD)
    args = parser.parse_args(argv)
    try:
        limits = dynamic_hold(args.dynamic_hold)
        libraries = corners()
        bounds = {name: hand_bounds(lib) for name, lib in libraries.items()}
        results = {name: run_corner(name, lib, args.block, args.design, args.work)
                   for name, lib in libraries.items()}
        lines, passed = report(results, limits, bounds)
    except TimingError as error:
        print(f"block_timing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
