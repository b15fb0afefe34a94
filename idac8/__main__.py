"""idac8 bench scripts"""

import argparse
import os
import sys

from idac8 import analysis, commands, model, spice, stimulus
from idac8.measure import MeasureError
from idac8.trim import TrimError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m idac8")
    sub = parser.add_subparsers(dest="action", required=True)
    sub.add_parser("stimulus", help="write the PWL stimulus files")
    post = sub.add_parser("post", help="figures from a deck's output in $SIGNOFF_DIR")
    post.add_argument("bench", choices=["top", "static", "loop", "bias", "vsw", "startup", "core", "startup_mismatch", "trim_change",
                                            "inputs", "standby", "steering"])
    guide = sub.add_parser("guide", help="write benches/guide.txt from the top bench's run folders, one for each corner")
    guide.add_argument("runs")
    run = sub.add_parser("run", help="a command bench")
    run.add_argument("bench", choices=["compliance", "trim", "drift", "top", "loop", "startup", "sine", "model"])
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "stimulus":
            for path in stimulus.write():
                print(f"wrote {path}")
            return 0
        if arguments.action == "guide":
            commands.write_guide(arguments.runs)
            print(f"wrote {spice.GUIDE} and {commands.STATIC_GUIDE}")
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        if arguments.action == "post":
            if arguments.bench == "loop":
                analysis.loop(folder, ["loop255", "loop127"])
            elif arguments.bench == "bias":
                analysis.loop(folder, ["bias"])
            elif arguments.bench == "vsw":
                analysis.loop(folder, ["vsw_idle", "vsw_load"])
            elif arguments.bench == "startup_mismatch":
                analysis.startup(folder, ["enable_low"])
            else:
                getattr(analysis, arguments.bench)(folder)
        elif arguments.bench == "model":
            model.bench(folder)
        elif arguments.bench == "sine":
            model.sine_bench(folder)
        elif arguments.bench in commands.SHIPPED_OUTPUTS:
            commands.shipped(folder, arguments.bench)
        else:
            {"compliance": commands.compliance, "trim": commands.trim_bench, "drift": commands.drift}[arguments.bench](folder)
    except (MeasureError, TrimError, spice.SimulationError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
