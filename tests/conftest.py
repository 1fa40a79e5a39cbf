# ============================================================================
# conftest.py   import paths for the bench and flow scripts
# ============================================================================
import os
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")

sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
