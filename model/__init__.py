"""Loop model"""

import sys
from pathlib import Path

# Let the modules import each other by their own names, as run.py and the tests do
_FOLDER = str(Path(__file__).resolve().parent)
if _FOLDER not in sys.path:
    sys.path.append(_FOLDER)
