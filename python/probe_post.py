# ==========================================================================
# probe_post.py  CPU time a clock cycle of the 20-cycle probe
# ==========================================================================
import os
import re
import sys

CYCLES = 20
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(log, errors="replace") as handle:
        found = CPU.findall(handle.read())
    if not found:
        sys.exit(f"{log} holds no analysis time")
    seconds = float(found[-1])
    if not seconds > 0:
        sys.exit(f"{log} gives {seconds} s of analysis time")
    print(f"cpu_s = {seconds:.6g}")
    print(f"cpu_s_per_cycle = {seconds / CYCLES:.6g}")


if __name__ == "__main__":
    main()
