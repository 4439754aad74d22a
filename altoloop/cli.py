# ----------------------------------------------------------------------------
# cli.py: the alto-loop command
# ----------------------------------------------------------------------------

import argparse
import shlex
import sys
import time
from pathlib import Path

from altoloop import characterize as chars
from altoloop import liberty

FIRST_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
DEFAULT_CORNER = "tt_025C_1v80"


def library_path(corner):
    return Path("build") / "lib" / corner / "alto_loop.lib"


def run_characterize(args):
    command = "alto-loop characterize " + " ".join(
        ["--corner", args.corner, "--cells", *args.cells])
    started = time.monotonic()
    library = chars.characterize(args.cells, args.corner, folder=args.runs, workers=args.workers,
                                 runs_per_session=args.runs_per_session, command=command)
    out = Path(args.out or library_path(args.corner))
    liberty.write_library(library, out)
    runs = sum(len(s.results) for s in library.sessions)
    print(f"{out}: {len(library.cells)} cells, {runs} runs in {len(library.sessions)} sessions, "
          f"{time.monotonic() - started:.1f} s")
    for model in library.cells + library.left_out:
        grid = model.grid
        worst = max(model.between.items(), key=lambda item: item[1][0] if item[0][3] in
                    chars.GATED else -1)
        print(f"  {model.cell.name}: grid {len(grid.slews)} slews x {len(grid.loads)} loads "
              f"after {model.rounds} refinements, worst between points {worst[0][3]} "
              f"{worst[0][0]}-{worst[0][1]} at {worst[1][0]:.2f} of the bound")
    for model in library.left_out:
        print(f"left out: {model.cell.name}, between-point error over the bound", file=sys.stderr)
    return 3 if library.left_out else 0


def run_all(args):
    args.cells = list(FIRST_CELLS)
    args.out = None
    return run_characterize(args)


def parser():
    top = argparse.ArgumentParser(prog="alto-loop")
    steps = top.add_subparsers(dest="step", required=True)

    def common(sub):
        sub.add_argument("--corner", default=DEFAULT_CORNER)
        sub.add_argument("--workers", type=int, default=None,
                         help="sessions at once (default: the cores)")
        sub.add_argument("--runs-per-session", type=int, default=64)
        sub.add_argument("--runs", default="build/runs", help="run folders go under this")

    sub = steps.add_parser("characterize", help="characterise kit cells into Liberty")
    common(sub)
    sub.add_argument("--cells", nargs="+", default=list(FIRST_CELLS))
    sub.add_argument("--out", default=None)
    sub.set_defaults(func=run_characterize)

    sub = steps.add_parser("all", help="the embedded default: the tt library")
    common(sub)
    sub.set_defaults(func=run_all)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"alto-loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
