"""Puts the repository root on sys.path, so that tests import measure.trobi_measure."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
