# ---------------------------------------------------------------------------
# ac_post.py  figures of the ac bench, run by signoff after the deck
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from macro_conveyor import ac

sys.exit(ac.main())
