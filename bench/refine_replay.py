"""Replays a build's table refinement with one tested point inside each cell instead of four."""

import argparse
import sys
from pathlib import Path

from scaline import plan, replay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="a finished build folder (default: build)")
    parser.add_argument("--plan", default=None, help="plan.toml the build was made with (default: the project's)")
    parser.add_argument("--out", default=None, help="also write the report to this file")
    arguments = parser.parse_args(argv)

    try:
        the_plan = plan.load(arguments.plan)
        text = replay.report(replay.replay_build(arguments.build, the_plan))
    except (replay.ReplayError, plan.PlanError) as error:
        print(f"refine_replay: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.out:
        Path(arguments.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
