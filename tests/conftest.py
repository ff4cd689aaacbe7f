import sys
from pathlib import Path

# Let plain `pytest` import the model package from the repository root.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
