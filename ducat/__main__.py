# ============================================================================
# ducat/__main__.py : entry point for python -m ducat
# ============================================================================
import sys

from ducat.cli import main

sys.exit(main())
