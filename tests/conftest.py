import sys
from pathlib import Path

# Let the tests import their helpers
sys.path.insert(0, str(Path(__file__).parent))
