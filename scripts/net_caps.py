"""Total extracted capacitance of each port net of a flat netlist, to ground and to other nets, in fF."""
import re
import sys
from collections import defaultdict

SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}


def femtofarads(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fap]?)", text.lower())
    return float(match.group(1)) * SCALE[match.group(2)]

lines = open(sys.argv[1]).read().replace("\n+", " ").splitlines()
ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
grounds = {"gnd", "0"}
to_ground = defaultdict(float)
coupling = defaultdict(float)
for line in lines:
    fields = line.split()
    if not fields or not fields[0].upper().startswith("C"):
        continue
    a, b, value = fields[1], fields[2], femtofarads(fields[3])
    for net, other in ((a, b), (b, a)):
        if other in grounds:
            to_ground[net] += value
        else:
            coupling[net, other] += value

print(f"{'net':12s} {'to gnd':>8s} {'to nets':>8s} {'total':>8s}  largest couplings")
for net in ports:
    if net in grounds:
        continue
    others = {o: c for (n, o), c in coupling.items() if n == net}
    total = to_ground[net] + sum(others.values())
    largest = sorted(others.items(), key=lambda item: -item[1])[:3]
    text = ", ".join(f"{o} {c:.2f}" for o, c in largest)
    print(f"{net:12s} {to_ground[net]:8.2f} {sum(others.values()):8.2f} {total:8.2f}  {text}")
