"""The run folder and supply that signoff hands to a post script."""

import os
import sys
from contextlib import contextmanager
from pathlib import Path

from .waveforms import WaveformError


class BenchError(RuntimeError):
    pass


def run_settings(environ=os.environ):
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; post scripts run under signoff") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']!r} is not a number") from None
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD={vdd} V is outside any supply of this kit")
    return folder, vdd


@contextmanager
def command_run(errors=()):
    """Yields the run folder, vdd, header and netlist of a command bench; an error of the bench's own
    kinds (errors) or of the environment ends the script with status 1 and no figure."""
    try:
        folder, vdd = run_settings()
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; this bench runs as a signoff command")
        yield folder, vdd, header, netlist
    except (BenchError, WaveformError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


@contextmanager
def bench_run(errors=()):
    """Yields the run folder and vdd; an error of the environment, of the waveform or of the bench's own
    kinds (errors) ends the script with status 1 and no further figure."""
    try:
        yield run_settings()
    except (BenchError, WaveformError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
