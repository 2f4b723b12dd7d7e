#!/usr/bin/env python3
"""Calibration logic through the stock OpenROAD flow."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lynstage import flow_reports  # noqa: E402

FLOW_DIR = ROOT / "flow"
DESIGN = "stage_logic"
PLATFORM = "sky130hd"
STEPS = ["synth", "floorplan", "place", "cts", "route"]
TOOLS = ["make", "yosys", "openroad"]
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
OWN_FOLDERS = ["logs", "objects", "reports", "results", "timing", "checks"]


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", flush=True)


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def run_logged(command, log, cwd, env, what):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{what} failed (exit {result.returncode}); end of {log}:\n{tail(log)}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work, flow_home, env):
    config = FLOW_DIR / "config.mk"
    base = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    report_log = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    for step in STEPS + [str(report_log)]:
        name = "finish" if step == str(report_log) else step
        progress(f"make {name}")
        run_logged(base + [step], work / f"make_{name}.log", work, env, f"make {name}")
    final = work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"the flow left no {final}")
    return final


def count_violations(work, final, env):
    checks = work / "checks"
    checks.mkdir()
    log = checks / "checks.log"
    progress("routing and antenna checks on the final layout")
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "checks.tcl")],
               log, checks, dict(env, FINAL_ODB=str(final), CHECKS_DIR=str(checks)),
               "final checks")
    text = read_report(log)
    if "checks: done" not in text:
        raise FlowError(f"{log} does not reach its end")
    drc = flow_reports.drc_count(read_report(checks / "drc.rpt"), "drc.rpt")
    markers = flow_reports.marker_count(text, "checks.log")
    if markers != drc:
        raise FlowError(f"drc.rpt lists {drc} violations but the layout holds {markers} markers")
    pins, nets = flow_reports.antenna_count(text, "checks.log")
    progress(f"{drc} routing violations, {pins} antenna pin violations on {nets} nets")
    cells, area = flow_reports.cell_figures(text, "checks.log")
    progress(f"{cells} logic cells on the routed layout, {area:.1f} um2, "
             "without fill, decap, tap and antenna diodes")
    return drc + pins, cells, area


def time_corner(work, final, corner, env, pdk_root):
    liberty, rules = CORNERS[corner]
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    paths = {
        "CORNER": corner,
        "CORNER_LIBERTY": pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty,
        "CORNER_RC_RULES": pdk_root / "sky130A/libs.tech/openlane" / rules,
    }
    for name in ("CORNER_LIBERTY", "CORNER_RC_RULES"):
        if not paths[name].is_file():
            raise FlowError(f"missing {paths[name]}")
    log = timing / f"{corner}.log"
    progress(f"timing at {corner} ({liberty}, {rules})")
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
               log, timing,
               dict(env, FINAL_ODB=str(final), FLOW_SDC=str(FLOW_DIR / "stage_logic.sdc"),
                    TIMING_DIR=str(timing), **{k: str(v) for k, v in paths.items()}),
               f"timing at {corner}")
    if f"timing: {corner} reports written" not in read_report(log):
        raise FlowError(f"{log} does not reach its end")
    flow_reports.check_setup_clean(read_report(timing / f"{corner}_check.rpt"),
                                   f"{corner}_check.rpt")
    setup = flow_reports.worst_path(read_report(timing / f"{corner}_setup.rpt"),
                                    f"{corner}_setup.rpt")
    hold = flow_reports.worst_path(read_report(timing / f"{corner}_hold.rpt"),
                                   f"{corner}_hold.rpt")
    for kind, (slack, start, end) in (("setup", setup), ("hold", hold)):
        progress(f"{corner} {kind} slack {slack:.3f} ns from {start} to {end}")
    return setup, hold


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()

    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        flow_home = environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")
        if args.work:
            work = args.work.resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            work = ROOT / "build" / "flow"

        # Start from an empty work folder
        work.mkdir(parents=True, exist_ok=True)
        for name in OWN_FOLDERS:
            shutil.rmtree(work / name, ignore_errors=True)
        progress(f"working in {work}")

        # Keep the tools' caches out of the kit and the project
        env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
        final = run_flow(work, flow_home, env)
        violations, cells, area = count_violations(work, final, env)
        setups, holds = {}, {}
        for corner in CORNERS:
            setups[corner], holds[corner] = time_corner(work, final, corner, env, pdk_root)
        setup = flow_reports.worst_corner(setups)
        hold = flow_reports.worst_corner(holds)
    except (FlowError, flow_reports.FlowReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"tools used {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    progress(f"worst setup at {setup[0]}, {setup[2]} to {setup[3]}")
    progress(f"worst hold at {hold[0]}, {hold[2]} to {hold[3]}")
    print(f"violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"setup_slack_ns = {setup[1]:.3f}")
    print(f"hold_slack_ns = {hold[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
