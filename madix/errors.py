import sys


class MeasurementError(Exception):
    """A measurement could not be made from the bench output."""


def exit_on_error(call):
    """Run a command's entry point and exit with its status; a MeasurementError
    ends the command with its message on stderr and status 1."""
    try:
        status = call()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)
