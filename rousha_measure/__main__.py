# ---------------------------------------------------------------
# __main__.py  python3 -m rousha_measure entry point
# ---------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
