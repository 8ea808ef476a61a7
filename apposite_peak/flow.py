"""Flow figures"""

import math
import re
import subprocess
import sys
from pathlib import Path

from . import blocks

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("build/flow/results/sky130hd/mi_logic/base")
REPORTS = Path("build/flow/reports/sky130hd/mi_logic/base")
LOGS = Path("build/flow/logs/sky130hd/mi_logic/base")
SDC = Path("flow/mi_logic.sdc")
SOURCES = (Path("rtl/mi_logic.sv"), Path("flow/config.mk"), SDC)
CORNERS = ("slow", "fast")

# RST_N is released at any time against CLK, so the constraints give it no input delay
ASYNCHRONOUS_INPUTS = {"RST_N"}

# A slack this large means that no path was timed
NO_PATH_NS = 1e6

TIMING_TCL = """\
if {{[catch {{
    foreach liberty {{{liberty}}} {{ read_liberty $liberty }}
    read_db {{{odb}}}
    read_sdc {{{sdc}}}
    read_spef {{{spef}}}
    set_propagated_clock [all_clocks]

    puts "annotation begin"
    report_parasitic_annotation -report_unannotated
    puts "annotation end"

    # List the outputs that drive nothing
    foreach pin [get_pins -hierarchical *] {{
        if {{[get_property $pin direction] ne "output"}} {{ continue }}
        set net [get_nets -quiet -of_objects $pin]
        if {{$net in {{"" NULL}} || [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2}} {{
            puts "unloaded [get_full_name $pin]"
        }}
    }}

    puts "check_setup begin"
    check_setup -verbose
    puts "check_setup end"

    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
}} message]}} {{
    puts "timing failed: $message"
    exit 1
}}
"""


class FlowError(RuntimeError):
    """A flow result that is missing or cannot be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make flow")
    return path.read_text(errors="replace")


def libraries(text):
    """Liberty files of each corner, as the flow's final stage read them."""
    found = {}
    for corner, path in re.findall(r"(?m)^read_liberty -corner (\S+) (\S+)$", text):
        found.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"the flow read no Liberty for the {' and '.join(missing)} corner")
    extra = sorted(set(found) - set(CORNERS))
    if extra:
        raise FlowError(f"the flow timed corners that the bench does not know: {', '.join(extra)}")
    return found


def worst_slacks(text):
    """Setup and hold worst slack in ns, from report_worst_slack."""
    found = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (\S+)$", text):
        if kind in found:
            raise FlowError(f"two {kind} worst slacks in one report")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} worst slack {value!r}") from None
        if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
            raise FlowError(f"the {kind} worst slack is {value}, so no path was timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no {kind} worst slack in the report")
    return found["max"], found["min"]


def listed(lines, start, count, what):
    """The count names indented under a header line."""
    names = []
    for line in lines[start + 1:]:
        if not line.startswith(" ") or not line.strip():
            break
        names.append(line.strip())
    if len(names) != count:
        raise FlowError(f"{what}: the report counts {count} and lists {len(names)}")
    return names


def unannotated(text):
    """Drivers that the parasitics left out, and those only partly covered."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers?\.", line.strip())
        if match:
            kind = "partial" if match[2] else "whole"
            if kind in found:
                raise FlowError("two parasitic annotation reports in one log")
            found[kind] = listed(lines, index, int(match[1]), f"{kind} unannotated drivers")
    if set(found) != {"whole", "partial"}:
        raise FlowError("no parasitic annotation report in the log")
    return set(found["whole"]), set(found["partial"])


def unloaded(text):
    """Output pins that drive no load."""
    return set(re.findall(r"(?m)^unloaded (\S+)$", text))


def setup_problems(text):
    """check_setup's warnings, except the missing input delay of the asynchronous inputs."""
    match = re.search(r"(?ms)^check_setup begin$(.*?)^check_setup end$", text)
    if not match:
        raise FlowError("no check_setup section in the log")
    lines = match[1].strip("\n").splitlines()
    problems = []
    for index, line in enumerate(lines):
        if not line.strip() or line.startswith(" "):
            continue
        warning = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+)\.", line.strip())
        if not warning:
            raise FlowError(f"unreadable check_setup line {line!r}")
        names = listed(lines, index, int(warning[1]), warning[2])
        if "missing set_input_delay" in warning[2] and set(names) <= ASYNCHRONOUS_INPUTS:
            continue
        problems.append(f"{warning[2]}: {' '.join(names)}")
    return problems


def drc_violations(text):
    """Violations in the detailed router's DRC report, three lines each."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count and (line.startswith("srcs:") or re.fullmatch(r"bbox = \(.*\) - \(.*\) on Layer \S+", line)):
            continue
        else:
            raise FlowError(f"unreadable line in the DRC report: {line!r}")
    return count


def route_log(text):
    """The router's violations after its last iteration, and the antenna nets of the last check."""
    if "Complete detail routing." not in text:
        raise FlowError("the route log never completes detailed routing")
    routed = re.findall(r"Number of violations = (\d+)\.", text)
    antenna = re.findall(r"Found (\d+) net violations\.", text)
    if not routed:
        raise FlowError("no violation count in the route log")
    if not antenna:
        raise FlowError("no antenna check in the route log")
    return int(routed[-1]), int(antenna[-1])


def power_mw(text):
    """Total power of each corner in mW, from the flow's final report_power."""
    section = re.search(r"(?ms)^\S+ report_power$(.*?)(?:^=+$|\Z)", text)
    if not section:
        raise FlowError("no report_power section in the report")
    powers = {}
    blocks = re.split(r"(?m)^Corner: (\S+)$", section[1])
    for corner, block in zip(blocks[1::2], blocks[2::2]):
        if not re.search(r"(?m)^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", block):
            raise FlowError(f"no power table under corner {corner}")
        total = re.search(r"(?m)^Total((?:\s+\S+){4})\s+\S+%\s*$", block)
        if not total:
            raise FlowError(f"no Total row in the power table of corner {corner}")
        try:
            internal, switching, leakage, whole = (float(word) for word in total[1].split())
        except ValueError:
            raise FlowError(f"unreadable Total row in the power table of corner {corner}") from None
        if not whole > 0 or abs(internal + switching + leakage - whole) > 0.02 * whole:
            raise FlowError(f"the Total row of corner {corner} does not add up")
        if corner in powers:
            raise FlowError(f"two power tables for corner {corner}")
        powers[corner] = whole * 1e3
    missing = [corner for corner in CORNERS if corner not in powers]
    if missing:
        raise FlowError(f"no power for the {' and '.join(missing)} corner")
    return powers


def worst_corner(values, lowest):
    """The corner with the lowest value (slack) or the highest (power), and that value."""
    if not values:
        raise FlowError("no corner to pick from")
    pick = min if lowest else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def logic_power(root):
    """Corner and total power in mW of the worse corner in the flow's power report."""
    return worst_corner(power_mw(read(Path(root) / REPORTS / "6_finish.rpt")), lowest=False)


def logic_power_mw(root):
    """The logic's power in mW at 16 MHz, the worse of the slow and fast corners."""
    return logic_power(root)[1]


def check_fresh(root, odb):
    """Fail where a source changed after the flow's final database was written."""
    for source in SOURCES:
        if not (root / source).is_file():
            raise FlowError(f"{source} is missing")
    newer = [str(source) for source in SOURCES if (root / source).stat().st_mtime > odb.stat().st_mtime]
    if newer:
        raise FlowError(f"{', '.join(newer)} changed after the flow ran; run make flow")


def time_corner(folder, corner, liberty, root):
    """Setup and hold worst slack in ns, with one corner's Liberty, the routed parasitics and the SDC's derate."""
    script = folder / f"timing_{corner}.tcl"
    log = folder / f"timing_{corner}.log"
    script.write_text(TIMING_TCL.format(liberty=" ".join(liberty), odb=root / RESULTS / "6_final.odb",
                                        sdc=root / SDC, spef=root / RESULTS / "6_final.spef"))
    print(f"flow: timing the {corner} corner, log in {log}", flush=True)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                  cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise FlowError("openroad is not installed") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if "[ERROR" in line or "[WARNING STA" in line
              or line.startswith("timing failed")]
    if done.returncode != 0 or errors:
        raise FlowError(f"openroad failed at the {corner} corner ({errors[0] if errors else f'exit {done.returncode}'});"
                        f" see {log}")

    whole, partial = unannotated(text)
    missed = sorted((whole - unloaded(text)) | partial)
    if missed:
        raise FlowError(f"the parasitics miss {len(missed)} loaded drivers at the {corner} corner, {missed[0]} first")
    problems = setup_problems(text)
    if problems:
        raise FlowError(f"the constraints leave paths untimed at the {corner} corner: {problems[0]}")
    return worst_slacks(text)


def main():
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        odb = ROOT / RESULTS / "6_final.odb"
        for path in (odb, ROOT / RESULTS / "6_final.spef"):
            if not path.is_file():
                raise FlowError(f"{path} is missing; run make flow")
        check_fresh(ROOT, odb)
        corners = libraries(read(ROOT / LOGS / "6_report.log"))

        # Time each corner in an openroad run of its own
        setup, hold = {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner] = time_corner(folder, corner, corners[corner], ROOT)
            print(f"flow: {corner} corner, setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
                  flush=True)

        # Count the final route's violations
        drc = drc_violations(read(ROOT / REPORTS / "5_route_drc.rpt"))
        routed, antenna = route_log(read(ROOT / LOGS / "5_2_route.log"))
        if drc != routed:
            raise FlowError(f"the DRC report lists {drc} violations and the route log counts {routed}")
        print(f"flow: {drc} routing violations in 5_route_drc.rpt, {antenna} antenna nets in 5_2_route.log")

        power_corner, power = logic_power(ROOT)
    except (FlowError, blocks.BlockError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup_corner, setup_slack = worst_corner(setup, lowest=True)
    hold_corner, hold_slack = worst_corner(hold, lowest=True)
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"power_logic_mw = {power:.4f}")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"power_logic_mw is the {power_corner} corner's, from 6_finish.rpt at 16 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
