import sys
from pathlib import Path

from towba.errors import MeasurementError, Parser, refused

# a simulation's folder as signoff leaves it under spec/: the command line it started with, and the log
# that the simulator or command wrote until it ended
LOGS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))


def run_times(root):
    """Seconds of every simulation under root's spec folders, a fault's own included, each from the time
    its command line was written to its log's last write."""
    times = {}
    for command_name, log_name in LOGS:
        for command in sorted(Path(root).rglob(command_name)):
            if "spec" not in command.relative_to(root).parts:
                continue
            log = command.with_name(log_name)
            if not log.is_file():
                raise MeasurementError(f"{command.parent}: no {log_name}, the run did not end")
            times[command.parent] = max(0.0, log.stat().st_mtime - command.stat().st_mtime)
    if not times:
        raise MeasurementError(f"{root}: no simulation folder")
    return times


def summary(roots):
    """Lines for each sign-off folder and their total: simulations, summed minutes, the longest run."""
    lines = []
    total = 0.0
    for root in roots:
        times = run_times(root)
        seconds = sum(times.values())
        longest = max(times, key=times.get)
        total += seconds
        lines.append(f"{root}: {len(times)} simulations, {seconds / 60:.1f} min summed, longest "
                     f"{times[longest]:.0f} s ({longest.relative_to(root)})")
    lines.append(f"simulation time summed over {len(roots)} configurations: {total / 60:.1f} min")
    return lines


def main(argv=None):
    parser = Parser(prog="python -m towba.cost", description="Sum the simulation times of signoff's run folders.")
    parser.add_argument("roots", nargs="+", help="a configuration's folder under build/signoff")
    try:
        arguments = parser.parse_args(argv)
        for line in summary(arguments.roots):
            print(line)
    except (MeasurementError, OSError) as error:
        return refused(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
