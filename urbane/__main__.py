import sys

from urbane.cli import main

sys.exit(main())
