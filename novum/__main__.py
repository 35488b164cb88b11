import sys

from novum.cli import main

sys.exit(main())
