#!/usr/bin/env python3
# Stand-in for build/model/Vtb_top in the runner's tests: answers from the +name= and +params= plusargs
import sys

args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:] if arg.startswith("+") and "=" in arg)
name = args.get("name", "")
params = args.get("params", "")

if name == "crash":
    print("%Error: model stopped")
    sys.exit(1)
if name == "silent":
    print("ctle = 3")
elif name == "twice":
    print(f"case {name} = pass")
    print(f"case {name} = pass")
elif name == "broken":
    print(f"case {name} = fail: trim 9 outside 4 to 5")
elif name.startswith("seed"):
    # estimates per seed file, given in the params file as `estimate_ps VALUE`
    with open(params) as handle:
        values = dict(line.split() for line in handle if line.strip() and not line.startswith("#"))
    print(f"estimate_ps = {values['estimate_ps']}")
    print(f"cal_done = {values.get('cal_done', '1')}")
else:
    print(f"case {name} = pass")
