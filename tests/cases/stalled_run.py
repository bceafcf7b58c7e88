"""fimra run with its first stage held in two simulator workers, for the Ctrl-C test."""
import sys
import time
from pathlib import Path

from fimra import cli, corners, spice

MARKS = Path(sys.argv[1])


def hold(session, index):
    (MARKS / f"started-{index}").touch()
    time.sleep(600)


def stalled(folder, corner):
    spice.run_pool(hold, range(2), 2, folder.parent / "runs")


if __name__ == "__main__":
    corners.condition = stalled
    cli.main(["run", "--lengths", "100"])
