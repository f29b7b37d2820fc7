# ------------------------------------------------------------------------
# __main__.py
# Entry point for python -m dasil
# ------------------------------------------------------------------------
import sys

from dasil.cli import main

sys.exit(main())
