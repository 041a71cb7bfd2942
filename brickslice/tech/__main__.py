import sys

from .rule_check import main

if __name__ == "__main__":
    sys.exit(main())
