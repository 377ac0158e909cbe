# ==============================================================================
# comparator_post.py: lost-state check of the comparator bench
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import trust  # noqa: E402

TRUST = [trust.pair("H", "clkc", "rawph", "rawnh"), trust.pair("L", "clkc", "rawpl", "rawnl"),
         trust.srlatch("latch H", "xhl", "outph"), trust.srlatch("latch L", "xll", "outpl")]

if __name__ == "__main__":
    trust.check_file(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trust.dat"),
                     float(os.environ.get("SIGNOFF_VDD", "1.8")), TRUST)
