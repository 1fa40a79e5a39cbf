# ============================================================================
# conftest.py   import path for the bench measurement scripts
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "measure"))
