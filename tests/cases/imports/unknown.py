import re

from nokit_tools.drc import deck
