# Report of ngspice logs, which starts no program
import sys

for path in sys.argv[1:]:
    with open(path) as log:
        print("log of ngspice", path, "holds", len(log.read().splitlines()), "lines")
