from __future__ import annotations

import os.path
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from _pytest import fixtures
from scipy.optimize import milp

from odrel import source
from . import neighbour
from crosscheck import measure
