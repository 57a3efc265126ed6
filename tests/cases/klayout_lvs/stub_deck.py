# Stand-in for the kit's LVS deck

# tests/test_klayout_lvs.tcl copies this file into a scratch kit as run_lvs.py,
# so that lvs/klayout_lvs.sh meets outcomes that the real deck rarely gives.
# STUB_MODE names the outcome, and STUB_REPORT names an .lvsdb from a real run
# that the stub hands on as its own report.

import os
import shutil
import sys

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if argument.startswith("--") and "=" in argument)
run = options["run_dir"]
base = os.path.basename(options["layout"]).split(".")[0]
log = os.path.join(run, base + ".log")
report = os.path.join(run, base + ".lvsdb")
mode = os.environ["STUB_MODE"]
match = "INFO : Congratulations! Netlists match.\n"
mismatch = "ERROR : Netlists don't match\n"

print(f"stub deck: mode {mode}")
if mode == "crash":
    sys.exit(3)
if mode == "silent":
    sys.exit(0)

# Log
with open(log, "w") as channel:
    channel.write("stub deck log\n")
    if mode in ("no_report", "garbled_report", "match_log_mismatch_report", "two_verdicts"):
        channel.write(match)
    if mode in ("mismatch_log_match_report", "two_verdicts"):
        channel.write(mismatch)

# Report
if mode == "garbled_report":
    with open(report, "w") as channel:
        channel.write("not a KLayout LVS database\n")
elif mode != "no_report":
    shutil.copyfile(os.environ["STUB_REPORT"], report)
