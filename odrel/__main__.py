import sys

from odrel.cli import main

sys.exit(main())
