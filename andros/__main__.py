import sys

from andros.cli import main

sys.exit(main())
