import sys

from odrel.cli import main

if __name__ == "__main__":
    sys.exit(main())
