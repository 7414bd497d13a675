import sys

from andros.layout import main

sys.exit(main())
