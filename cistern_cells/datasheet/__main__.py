# =============================================================================
# __main__.py              Datasheet tables written into their documents
# =============================================================================

import sys
import tomllib
from pathlib import Path

from ..measure import MeasureError
from ..record import run_commit
from .common import fill


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m cistern_cells.datasheet BUILD DOC ...", file=sys.stderr)
        return 2
    build, documents = argv[0], argv[1:]
    try:
        commit = run_commit(build)
        filled = []
        for document in documents:
            text, found = fill(Path(document).read_text(), build, commit)
            if not found:
                raise MeasureError(f"{document} holds no datasheet block")
            filled.append((document, text, found))

        # written only once every table of every document is made
        for document, text, found in filled:
            Path(document).write_text(text)
            print(f"{document}: {', '.join(found)} at {commit}")
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
