import sys

from umtess.cli import main

sys.exit(main())
