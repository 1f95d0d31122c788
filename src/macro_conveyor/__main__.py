# ---------------------------------------------------------------------------
# __main__.py  entry for python -m macro_conveyor
# ---------------------------------------------------------------------------

import sys

from macro_conveyor.cli import main

sys.exit(main())
