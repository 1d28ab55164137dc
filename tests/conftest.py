# Test setup

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# import the bench scripts as modules
sys.path.insert(0, os.path.join(ROOT, "benches"))
