"""Stand-in for klayout that breaks a kit DRC run in one chosen way"""

import os
import re
import subprocess
import sys

real = os.environ["IFG_REAL_KLAYOUT"]
mode = os.environ.get("IFG_STAND_IN", "")
args = sys.argv[1:]

# Pass the runner's version check through
if "-v" in args:
    sys.exit(subprocess.call([real] + args))

settings = dict(arg.split("=", 1) for arg in args if "=" in arg and not arg.startswith("-"))
report = settings.get("report", "").strip("'\"")
tables = settings.get("tables", "").strip("'\"").split()

if mode == "silent":
    sys.exit(0)
if mode == "exit_one_for_latchup" and "latchup" in tables:
    sys.exit(1)
status = subprocess.call([real] + args)

# Damage the report that the real run wrote
if mode == "truncate":
    text = open(report).read()
    open(report, "w").write(text[: len(text) // 2])
elif mode == "drop_lu_b":
    text = open(report).read()
    open(report, "w").write(re.sub(r"<category>\s*<name>LU\.b</name>.*?</category>", "", text, flags=re.S))
sys.exit(status)
