"""A bench that writes its figures and table lines in turn, over many blocks of standard output, for the
line-buffering test."""
from fimra import cli


def many(arguments, work):
    for index in range(3000):
        print(f"playback_bound_ratio = {index / 3:.6g}")
        if index % 7 == 0:
            cli.sys.stderr.write(f"| pl_{index} | playback |\n")


if __name__ == "__main__":
    cli.run_bench = many
    cli.main(["bench", "factors"])
