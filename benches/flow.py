#!/usr/bin/env python3
"""Flow bench of the Maucap sequencer: the stock ORFS flow, then timing, DRC and LVS of its result."""
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

SKY130HD = "sky130A/libs.ref/sky130_fd_sc_hd"
# the kit's Liberty of signoff's sky130hd slow and fast corners
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TOOLS = ["make", "yosys", "openroad", "klayout", "magic", "netgen"]
NUMBER = r"(-?\d+(?:\.\d+)?)"


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def need(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    return path


def run(step, command, cwd, log, extra_env=None):
    environment = dict(os.environ, **(extra_env or {}))
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log) as text:
            tail = "".join(text.readlines()[-30:])
        fail(f"{step} failed (exit {done.returncode}), log {log}:\n{tail}")
    with open(log) as text:
        return text.read()


def one(pattern, text, what, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no {what} found")
    if len(found) > 1 and not last:
        fail(f"{what} found {len(found)} times")
    return found[-1]


def route_violations(reports, logs):
    log = open(need(os.path.join(logs, "5_2_route.log"))).read()
    counted = int(one(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "detailed route's violation count", last=True))
    if "[INFO DRT-0198] Complete detail routing." not in log:
        fail("detailed route did not complete")
    listed = len(re.findall(r"^violation type:", open(need(os.path.join(reports, "5_route_drc.rpt"))).read(),
                            re.MULTILINE))
    if listed != counted:
        fail(f"detailed route counts {counted} violations, its report lists {listed}")
    return counted


def timing(root, work, results, pdk):
    figures = {}
    for corner, lib in CORNERS.items():
        log = run(f"timing at {corner}", ["openroad", "-threads", "1", "-no_init", "-exit",
                                          os.path.join(root, "flow", "timing.tcl")],
                  work, os.path.join(work, f"timing_{corner}.log"),
                  {"MAUCAP_ODB": need(os.path.join(results, "6_final.odb")),
                   "MAUCAP_SPEF": need(os.path.join(results, "6_final.spef")),
                   "MAUCAP_LIB": need(os.path.join(pdk, SKY130HD, "lib", lib)),
                   "MAUCAP_SDC": need(os.path.join(root, "flow", "constraint.sdc"))})
        checked = re.search(r"^check_setup:\n(.*?)^end check_setup$", log, re.MULTILINE | re.DOTALL)
        if checked is None:
            fail(f"no check_setup report at {corner}")
        if checked.group(1).strip():
            fail(f"check_setup at {corner} is not clean:\n{checked.group(1)}")
        if re.search(r"^(Error|\[ERROR)", log, re.MULTILINE):
            fail(f"timing at {corner} reported an error")
        figures[f"setup_slack_{corner}_ns"] = float(one(rf"^setup_slack = {NUMBER}$", log, f"setup slack at {corner}"))
        figures[f"hold_slack_{corner}_ns"] = float(one(rf"^hold_slack = {NUMBER}$", log, f"hold slack at {corner}"))
    return figures


def drc(root, work, results, pdk):
    python = env("PYTHON_EXE")
    merged = os.path.join(work, "drc", "pins_as_metal.gds")
    run("pin shapes as metal", [python, os.path.join(root, "flow", "pins_as_metal.py"),
                                need(os.path.join(results, "6_final.gds")), merged],
        work, os.path.join(work, "drc", "pins_as_metal.log"))
    report = os.path.join(work, "drc", "drc.lyrdb")
    log = run("KLayout DRC", ["klayout", "-b", "-r", need(os.path.join(pdk, "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")),
                              "-rd", f"input={merged}", "-rd", "top_cell=sequencer", "-rd", f"report={report}",
                              "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
              work, os.path.join(work, "drc", "drc.log"))
    for section in ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]:
        if section not in log:
            fail(f"the DRC deck ran no {section}")
    tree = ET.parse(need(report)).getroot()
    if tree.find("categories") is None or len(tree.find("categories")) == 0 or tree.find("items") is None:
        fail(f"{report} holds no rules")
    return len(tree.find("items"))


def lvs(root, work, results, pdk):
    folder = os.path.join(work, "lvs")
    netlist = os.path.join(folder, "sequencer_powered.v")
    run("powered netlist", ["openroad", "-threads", "1", "-no_init", "-exit", os.path.join(root, "flow", "powered_netlist.tcl")],
        folder, os.path.join(folder, "powered_netlist.log"),
        {"MAUCAP_ODB": need(os.path.join(results, "6_final.odb")), "MAUCAP_V": netlist})
    run("Magic extraction", ["magic", "-dnull", "-noconsole", "-rcfile",
                             need(os.path.join(pdk, "sky130A/libs.tech/magic/sky130A.magicrc")),
                             os.path.join(root, "flow", "extract.tcl")],
        folder, os.path.join(folder, "extract.log"), {"MAUCAP_GDS": need(os.path.join(results, "6_final.gds"))})
    report = os.path.join(folder, "lvs.rpt")
    log = run("Netgen LVS", ["netgen", "-batch", "source", os.path.join(root, "flow", "lvs.tcl")],
              folder, os.path.join(folder, "netgen.log"),
              {"MAUCAP_LAYOUT_SPICE": need(os.path.join(folder, "sequencer.spice")), "MAUCAP_V": need(netlist),
               "MAUCAP_CELLS_SPICE": need(os.path.join(pdk, SKY130HD, "spice", "sky130_fd_sc_hd.spice")),
               "MAUCAP_SETUP": need(os.path.join(pdk, "sky130A/libs.tech/netgen/sky130A_setup.tcl")),
               "MAUCAP_REPORT": report})
    cells = json.load(open(need(os.path.splitext(report)[0] + ".json")))
    if not any(cell.get("name") == ["sequencer", "sequencer"] for cell in cells):
        fail("Netgen compared no top cell sequencer")
    mismatches = 0
    for cell in cells:
        if "pins" not in cell:
            fail(f"Netgen's report has an entry with no pins: {cell}")
        pins = cell["pins"]
        # Netgen lists matched pins side by side
        mismatches += sum(a != b for a, b in zip(*pins)) + abs(len(pins[0]) - len(pins[1]))
        if "name" not in cell:
            # a device class's pins alone
            continue
        for key in ["nets", "devices"]:
            if key not in cell:
                fail(f"Netgen's report of {cell.get('name')} has no {key}")
        nets = cell["nets"]
        mismatches += abs(nets[0] - nets[1])
        devices = [dict((name, count) for name, count in side) for side in cell["devices"]]
        for name in set(devices[0]) | set(devices[1]):
            mismatches += abs(devices[0].get(name, 0) - devices[1].get(name, 0))
        mismatches += len(cell.get("badnets", [])) + len(cell.get("badelements", []))
        mismatches += len(cell.get("properties", []))
    final = one(r"^Final result:\s*\n(.+)$", log, "Netgen's final result", last=True)
    if mismatches == 0 and "Circuits match uniquely" not in final:
        fail(f"Netgen counts no mismatch but says: {final}")
    return mismatches


def main():
    root = os.getcwd()
    flow_home, pdk = env("FLOW_HOME"), env("PDK_ROOT")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail("not on PATH: " + ", ".join(missing))
    need(os.path.join(root, "rtl", "sequencer.sv"))
    need(os.path.join(flow_home, "Makefile"))
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "flow"))
    for folder in ["orfs", "drc", "lvs"]:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(os.path.join(work, "drc"))
    os.makedirs(os.path.join(work, "lvs"))

    run("ORFS flow", [os.path.join(root, "flow", "run.sh"), os.path.join(work, "orfs"), "finish"],
        root, os.path.join(work, "flow.log"))
    design = os.path.join("sky130hd", "sequencer", "base")
    results = os.path.join(work, "orfs", "results", design)
    reports = os.path.join(work, "orfs", "reports", design)
    logs = os.path.join(work, "orfs", "logs", design)

    figures = timing(root, work, results, pdk)
    routed = route_violations(reports, logs)
    markers = drc(root, work, results, pdk)
    mismatches = lvs(root, work, results, pdk)

    print(f"setup_slack_ns = {min(figures['setup_slack_slow_ns'], figures['setup_slack_fast_ns']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_slow_ns'], figures['hold_slack_fast_ns']):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {routed}")
    print(f"drc_violations = {markers}")
    print(f"violations = {routed + markers}")
    print(f"lvs_mismatches = {mismatches}")


if __name__ == "__main__":
    main()
