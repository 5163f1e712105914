import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

SOURCE = Path(__file__).resolve().parent
ROOT = SOURCE.parent
DESIGN = "stage_logic"
PLATFORM = "ihp-sg13g2"
THREADS = 2

# Liberty view and RC scale of each timing corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    pass


def worst_slacks(path):
    """Setup and hold worst slack in ns from one corner's timing report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"no timing report: {error}") from error
    if not lines or not lines[0].startswith("corner "):
        raise FlowError(f"{path}: not a timing report of this flow")
    slacks = {}
    for line in lines:
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"{path}: {line.strip()}")
        words = line.split()
        if words[:2] != ["worst", "slack"]:
            continue
        if len(words) != 4 or words[2] not in ("max", "min") or words[2] in slacks:
            raise FlowError(f"{path}: unread line '{line.strip()}'")
        try:
            value = float(words[3])
        except ValueError:
            raise FlowError(f"{path}: unread line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: no constrained path gives '{line.strip()}'")
        slacks[words[2]] = value
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"{path}: setup or hold slack missing")
    return slacks["max"], slacks["min"]


def route_violations(path):
    """Violations that the detailed router's checker wrote for the routed database."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"no routing check report: {error}") from error
    count = 0
    for line in lines:
        text = line.strip()
        if text.startswith("violation type:"):
            count += 1
        elif text and not text.startswith(("srcs:", "bbox =")):
            raise FlowError(f"{path}: unread line '{text}'")
    return count


def run(command, log, cwd, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def build(run_dir, flow_home, env):
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    run(["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={SOURCE}/config.mk",
         f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", str(target)],
        run_dir / "flow.log", run_dir, env)
    odb = work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow ended without {odb}")
    return odb


def check(run_dir, odb, flow_home, env):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    command = [openroad, "-exit", "-no_init", "-no_splash", "-threads", str(THREADS)]
    library = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner, (liberty, scale) in CORNERS.items():
        report = run_dir / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        run(command + [str(SOURCE / "report.tcl")], run_dir / f"timing_{corner}.log", run_dir, dict(env,
            FLOW_CORNER=corner, FLOW_ODB=str(odb), FLOW_LIBERTY=str(library / liberty),
            FLOW_RCX_RULES=f"{flow_home}/platforms/{PLATFORM}/rcx_patterns.rules", FLOW_RC_SCALE=str(scale),
            FLOW_SPEF=str(run_dir / f"{corner}.spef"), LOGIC_SDC=str(SOURCE / "constraint.sdc"),
            FLOW_REPORT=str(report)))
    drc = run_dir / "route_drc.rpt"
    drc.unlink(missing_ok=True)
    run(command + [str(SOURCE / "drc.tcl")], run_dir / "route_drc.log", run_dir,
        dict(env, FLOW_ODB=str(odb), FLOW_DRC_REPORT=str(drc)))


def figures(run_dir):
    setup, hold = [], []
    for corner in CORNERS:
        corner_setup, corner_hold = worst_slacks(run_dir / f"timing_{corner}.rpt")
        print(f"{corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)
    violations = route_violations(run_dir / "route_drc.rpt")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"route_violations = {violations}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output logic through the OpenROAD flow, with its routed timing and checks")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    parser.add_argument("--reports-only", action="store_true", help="read the reports already in the run folder")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir).resolve()
    try:
        if not args.reports_only:
            flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
            env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
            run_dir.mkdir(parents=True, exist_ok=True)
            try:
                odb = build(run_dir, flow_home, env)
                check(run_dir, odb, flow_home, env)
            finally:
                usage = resource.getrusage(resource.RUSAGE_CHILDREN)
                print(f"CPU time of the flow and reports: {usage.ru_utime + usage.ru_stime:.0f} s (user + sys)")
        figures(run_dir)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
