"""Figure printing for bench posts"""

import sys


def run(program, compute, expected):
    """Print the figures that compute() returns, or one error line, and return the exit status."""
    try:
        figures = compute()
    except expected as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # noqa: BLE001
        # Keep the one-line report for faults the checks above did not foresee
        print(f"{program}: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0
