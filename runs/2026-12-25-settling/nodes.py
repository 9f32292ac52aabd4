"""Node moves of one step_nodes run, in mV from their level before the step"""

import sys

import numpy as np

NAMES = "src out inp gp gn lt lb nd1 nd2 pd1 pd2 vbn vbp vbnc vbpc tn tp cz1 cz2 vabp vabn".split()
TIMES_NS = (10, 20, 30, 40, 50, 60, 80, 100, 150, 200, 300, 500, 1000)


def main(path, start=100e-9):
    table = np.loadtxt(path)
    time = table[:, 0]
    nodes = {name: table[:, 2 * index + 1] for index, name in enumerate(NAMES)}
    before = int(np.searchsorted(time, start)) - 1

    # print each node's level, then its move at each time
    print("level (V)  " + " ".join(f"{name:>7s}" for name in NAMES[1:]))
    print("           " + " ".join(f"{nodes[name][before]:7.4f}" for name in NAMES[1:]))
    print("t (ns)     " + " ".join(f"{name:>7s}" for name in NAMES[1:]))
    for since in TIMES_NS:
        index = int(np.searchsorted(time, start + since * 1e-9))
        print(f"{since:<10d} " + " ".join(f"{(nodes[name][index] - nodes[name][before]) * 1e3:7.3f}" for name in NAMES[1:]))


if __name__ == "__main__":
    main(sys.argv[1])
