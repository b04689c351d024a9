"""`python -m ovis build [OUT]`: build the library into OUT (default build/)."""
from __future__ import annotations

import sys
from pathlib import Path


def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if not args or args[0] != "build":
        print("usage: python -m ovis build [OUT]", file=sys.stderr)
        return 2
    from .library import build_all
    out = Path(args[1] if len(args) > 1 else "build").resolve()
    try:
        made = build_all(out)
    except Exception as err:  # one line naming the cause, nothing half-written
        print(f"ovis: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for k, v in made.items():
        print(f"{k}: {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
