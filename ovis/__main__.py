"""`python -m ovis build [OUT]`: build the library into OUT (default build/), nothing else.
`python -m ovis refresh [OUT]`: publish the finished build in OUT into the
committed views/ and reports/ (Liberty kept when it moved only within the
1% compare; see ovis.publish)."""
from __future__ import annotations

import sys
from pathlib import Path

USAGE = "usage: python -m ovis build [OUT] | python -m ovis refresh [OUT]"


def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if not args or args[0] not in ("build", "refresh") or len(args) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    out = Path(args[1] if len(args) > 1 else "build").resolve()
    try:
        if args[0] == "build":
            from .library import build_all
            made = build_all(out)
            lines = [f"{k}: {v}" for k, v in made.items()]
        else:
            from .library import REPORTS, VIEWS
            from .publish import refresh
            lines = [d.line() for d in refresh(out, VIEWS, REPORTS)]
    except Exception as err:  # one line naming the cause, nothing half-written
        msg = " ".join(str(err).split())
        print(f"ovis: {type(err).__name__}: {msg}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
