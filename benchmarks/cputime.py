import os
import sys
from pathlib import Path

# ngspice runs this through system(), so the shell of system() may sit between the two
HOPS = 3


def parent(pid):
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("PPid:"):
            return int(line.split()[1])
    raise OSError(f"/proc/{pid}/status has no PPid line")


def runtime(pid):
    """Nanoseconds on a CPU, summed over every thread of pid."""
    tasks = Path(f"/proc/{pid}/task")
    return sum(int((task / "schedstat").read_text().split()[0]) for task in tasks.iterdir())


def main(argv):
    if len(argv) != 2:
        print("edrom stop: the cpu probe takes one label")
        return 1
    pid = os.getppid()
    for _ in range(HOPS):
        if Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice":
            print(f"edrom cpu {argv[1]} = {runtime(pid)}", flush=True)
            return 0
        pid = parent(pid)
    print("edrom stop: the cpu probe found no ngspice process above it", flush=True)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
