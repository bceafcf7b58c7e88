"""fimra run with its first stage held in two simulator workers, for the Ctrl-C test."""
import signal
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
    # a shell started in the background ignores SIGINT for its children, and a terminal's Ctrl-C does not
    signal.signal(signal.SIGINT, signal.default_int_handler)
    corners.condition = stalled
    cli.main(["run", "--lengths", "100"])
