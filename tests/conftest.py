import sys
from pathlib import Path

# make estal importable when pytest is started without python -m
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
