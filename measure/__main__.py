import argparse
import os
import sys

from . import MeasureError, benches, characterise, report


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parser():
    top = Parser(prog="python3 -m measure")
    choices = top.add_subparsers(dest="bench", required=True, parser_class=Parser)

    for name in ("main", "gain", "inputs"):
        bench = choices.add_parser(name)
        bench.add_argument("--skip", type=int, default=benches.SKIP,
                           help="whole periods from rrl's rising edge to the window")
        bench.add_argument("--count", type=int, default=benches.COUNT, help="periods averaged")
    choices.choices["gain"].add_argument("--ideal", type=float, default=benches.NOMINAL_GAIN, help="ideal gain")

    for name in ("offset", "cmrr", "psrr"):
        bench = choices.add_parser(name)
        bench.add_argument("--skip", type=int, default=benches.SKIP,
                           help="whole periods from rrl's rising edge to the earliest start of the window")
        bench.add_argument("--count", type=int, default=benches.COUNT, help="periods averaged before the step")

    step = choices.add_parser("step")
    step.add_argument("--skip", type=int, default=benches.STEP_SKIP,
                      help="whole periods from rrl's rising edge to the earliest period of the step")

    sine = choices.add_parser("psrr_sine")
    sine.add_argument("--skip", type=int, default=characterise.SINE_SKIP,
                      help="whole periods from rrl's rising edge to the window")
    sine.add_argument("--cycles", type=int, default=1, help="ripple periods measured")

    for name in ("loop", "noise", "swing", "startup", "noise_devices", "common_mode", "stopped"):
        choices.add_parser(name)
    return top


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        options = vars(parser().parse_args(argv))
        bench = options.pop("bench")
        if options.get("skip", 0) < 0 or options.get("count", 1) < 1:
            raise MeasureError("--skip must be at least 0 and --count at least 1")
        directory = environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set")
        module = characterise if bench in characterise.BENCHES else benches
        return getattr(module, bench)(directory, **options)

    return report(f"measure {' '.join(argv)}", compute)


if __name__ == "__main__":
    sys.exit(main())
