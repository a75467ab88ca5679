"""Build every cell's views"""

import sys

from .builder import main

sys.exit(main())
