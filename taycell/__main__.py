import sys

from taycell.cli import main

sys.exit(main())
