# Wiring loads of the extracted column

import re
import sys
from collections import defaultdict

NETS = ["bla", "bla_n", "blb", "blb_n", "xsa_a_sl", "xsa_a_sl_n", "xsa_b_sl", "xsa_b_sl_n",
        "xsa_a_done", "xsa_b_done", "dout_a", "dout_b"]


def read_loads(path):
    total, coupling = defaultdict(float), defaultdict(lambda: defaultdict(float))
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if not words or not words[0].upper().startswith("C"):
                continue
            if len(words) < 4:
                raise ValueError("garbled capacitor line: " + line.strip())
            first, second, value = words[1], words[2], float(re.sub(r"[fF]$", "e-15", words[3]))
            for net, other in ((first, second), (second, first)):
                total[net] += value
                coupling[net][other] += value
    return total, coupling


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/rf_column_periphery.spice"
    total, coupling = read_loads(path)
    if not total:
        sys.exit("wire_loads: no capacitors in " + path)
    for net in sys.argv[2:] or NETS:
        if net not in total:
            sys.exit("wire_loads: net %s not found" % net)
        largest = sorted(coupling[net].items(), key=lambda item: -item[1])[:3]
        parts = ", ".join("%s %.2f" % (other, value * 1e15) for other, value in largest)
        print("%-12s %6.2f fF  (%s)" % (net, total[net] * 1e15, parts))
