import math
import re
import sys

# Stands in for `ngspice -p` on the trim deck. The threshold is Vcom + 4.5 mV
# + 0.6 mV a code count, so the search must end at -7. The first frame after the
# trim pins change in a running transient is inverted, as a frame of recovering
# taps would be. vx - refn falls with vin and is FLIP at the threshold.
OFFSET = 4.5e-3
STEP = 0.6e-3
FLIP = -0.35e-3
SLOPE = -0.78
FRAME_NS = 192.3077
DECIDE_NS = 152.8462
INPUT_NS = 132.5
SUPPLY = 1.8

mode = sys.argv[1]
params = {"vin_level": 0.6}
runs = 0
stopped_ns = 0.0  # where the last run stopped
changed_frame = None  # first frame with the present pins, where they changed in a run


def threshold():
    magnitude = sum(params.get(f"trim{bit}", 0) << bit for bit in range(5))
    sign = -1 if params.get("trim5", 0) else 1
    return 0.6 + OFFSET + sign * magnitude * STEP


for line in sys.stdin:
    command = line.strip()
    print(f"ngspice 1 -> {command}", flush=True)
    if command == "quit":
        break
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "print @rtrim_frame[resistance]":
        print(f"@rtrim_frame[resistance] = {FRAME_NS:e}", flush=True)
    elif command == "print @rtrim_decide[resistance]":
        print(f"@rtrim_decide[resistance] = {DECIDE_NS:e}", flush=True)
    elif command == "print @rtrim_input[resistance]":
        print(f"@rtrim_input[resistance] = {INPUT_NS:e}", flush=True)
    elif command == "print @rtrim_supply[resistance]":
        print(f"@rtrim_supply[resistance] = {SUPPLY:e}", flush=True)
    elif command.startswith("alterparam "):
        name, value = command[len("alterparam "):].split("=")
        params[name] = float(value) if name == "vin_level" else int(value)
    elif command.startswith("alter "):
        name, value = re.match(r"alter (\w+) dc = (\S+)$", command).groups()
        if name == "Vin":
            params["vin_level"] = float(value)
        else:
            params[f"trim{name[2:]}"] = round(float(value) / SUPPLY)
            changed_frame = math.ceil(stopped_ns / FRAME_NS)
    elif command.startswith("stop when time > "):
        stopped_ns = float(command.split()[-1].rstrip("n"))
    elif command.startswith("tran ") or command == "resume":
        if command.startswith("tran "):
            changed_frame = None
        runs += 1
        if mode == "truncated" and runs == 3:
            print("No. of Data Rows : 412", flush=True)
            sys.exit(0)
    elif command.startswith("meas tran "):
        name = command.split()[2]
        frame = math.floor(float(command.split("at=")[1]) * 1e9 / FRAME_NS)
        if name.startswith("trim_supply"):
            value = 1.8
        elif name.startswith("trim_vx"):
            value = 0.6 + FLIP + SLOPE * (params["vin_level"] - threshold())
        elif name.startswith("trim_refn"):
            value = 0.6
        else:
            high = params["vin_level"] > threshold()
            if frame == changed_frame:
                high = not high
            value = 1.8 if high else 0.0
            if mode == "garbled" and runs == 3:
                print(f"{name} = 1.8e+0o", flush=True)
                continue
        print(f"{name}              =  {value:e}", flush=True)
