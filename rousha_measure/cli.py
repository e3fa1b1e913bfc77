# ---------------------------------------------------------------
# cli.py  command line for the bench post scripts
# ---------------------------------------------------------------

import argparse
import sys

from .errors import MeasurementError, SettleError
from .sampling import EDGES
from .sine import SineSetup, measure_sine
from .startup import measure_startup
from .waveform import read_waveform

PROGRAM = "rousha_measure"


class _Parser(argparse.ArgumentParser):
    # Usage errors exit 1 like every other failure, not argparse's 2
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def build_parser():
    parser = _Parser(
        prog=f"python3 -m {PROGRAM}",
        description="Bench figures from ngspice waveforms.",
    )
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    sine = commands.add_parser("sine", help="held-output sine figures")
    add = sine.add_argument
    add("--wave",       required=True, metavar="FILE", help="wrdata file")
    add("--clock",      required=True, metavar="NAME", help="sampling clock column")
    add("--plus",       required=True, metavar="NAME", help="positive output column")
    add("--minus",      required=True, metavar="NAME", help="negative output column")
    add("--points",     required=True, type=int, help="record length")
    add("--cycles",     required=True, type=int, help="input cycles in the record")
    add("--skip",       required=True, type=int, metavar="K", help="settle-in edges skipped")
    add("--amplitude",  required=True, type=float, metavar="V", help="differential input amplitude")
    add("--edge",       choices=EDGES, default="falling", help="sampling edge (default falling)")
    add("--threshold",  type=float, metavar="V", help="clock threshold (default half its maximum)")
    add("--supply",     metavar="NAME", help="supply current column, gives idd_ma")
    add("--vcm",        type=float, metavar="V", help="output common mode, gives cm_error_mv")
    add("--kept-plus",  metavar="NAME", help="positive kept-charge reading column, against vcm")
    add("--kept-minus", metavar="NAME", help="negative kept-charge reading column, against vcm")
    add("--window",     nargs=4, metavar=("P1N", "P1NB", "P1D", "P1DB"),
        help="next-stage sampling and input-switch phase columns")
    add("--transfer",   nargs="+", metavar="CONTROL",
        help="transfer-phase control columns, the one whose fall marks the read first")

    startup = commands.add_parser("startup", help="start-up time of bias and output common mode")
    add = startup.add_argument
    add("--wave",  required=True, metavar="FILE", help="wrdata file")
    add("--clock", required=True, metavar="NAME", help="sampling clock column")
    add("--plus",  required=True, metavar="NAME", help="positive output column")
    add("--minus", required=True, metavar="NAME", help="negative output column")
    add("--tail",  required=True, metavar="NAME", help="tail current column")
    add("--vcm",   required=True, type=float, metavar="V", help="output common-mode target")
    add("--input", nargs=2, metavar=("PLUS", "MINUS"), help="input columns, give held_ratio")
    add("--reference-tail", type=float, metavar="A", help="operating-point tail current, gives tail_error_pct")
    return parser


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)
    if arguments.command == "startup":
        return _startup(arguments)

    kept = (arguments.kept_plus, arguments.kept_minus, arguments.window, arguments.transfer)
    if any(item is not None for item in kept) and None in kept:
        parser.error("--kept-plus, --kept-minus, --window and --transfer go together")

    setup = sine_setup(arguments)
    try:
        columns = read_waveform(arguments.wave)
        figures = measure_sine(columns, setup, source=arguments.wave)
    except SettleError as error:
        _print_figures(error.figures)
        return _fail(error)
    except MeasurementError as error:
        return _fail(error)

    _print_figures(figures)
    return 0


def sine_setup(arguments):
    """The record settings of parsed sine arguments."""
    return SineSetup(
        clock=arguments.clock,
        plus=arguments.plus,
        minus=arguments.minus,
        points=arguments.points,
        cycles=arguments.cycles,
        skip=arguments.skip,
        amplitude=arguments.amplitude,
        edge=arguments.edge,
        threshold=arguments.threshold,
        supply=arguments.supply,
        vcm=arguments.vcm,
        kept_plus=arguments.kept_plus,
        kept_minus=arguments.kept_minus,
        window=None if arguments.window is None else tuple(arguments.window),
        transfer=None if arguments.transfer is None else tuple(arguments.transfer),
    )


def _startup(arguments):
    try:
        columns = read_waveform(arguments.wave)
        inputs = arguments.input or (None, None)
        figures = measure_startup(columns, arguments.clock, arguments.plus, arguments.minus,
                                  arguments.tail, arguments.vcm, source=arguments.wave,
                                  input_plus=inputs[0], input_minus=inputs[1],
                                  reference_tail=arguments.reference_tail)
    except SettleError as error:
        _print_figures(error.figures)
        return _fail(error)
    except MeasurementError as error:
        return _fail(error)
    _print_figures(figures)
    return 0


def _print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    sys.stdout.flush()


def _fail(error):
    print(f"{PROGRAM}: error: {error}", file=sys.stderr)
    return 1
