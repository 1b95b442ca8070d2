"""Post script of the benches that measure in the deck: refuse a run whose operating point came from ngspice's transient fallback."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, converged, run_folder  # noqa: E402


def main():
    try:
        log = run_folder() / "run.log"
        if not log.is_file():
            raise MeasureError("no run.log in the run folder")
        converged(log.read_text(errors="replace"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
