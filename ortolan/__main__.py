import sys

from ortolan.cli import main

sys.exit(main())
