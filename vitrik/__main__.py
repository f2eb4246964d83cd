import sys

from vitrik.cli import main

sys.exit(main())
