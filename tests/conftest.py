import sys
from pathlib import Path

# Put the checkout first on the path, so plain `pytest` from any directory imports its bltol.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
