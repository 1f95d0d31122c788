# ---------------------------------------------------------------------------
# loop.py  phase margin of the X loop, run by signoff
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from macro_conveyor import loop

sys.exit(loop.main([]))
