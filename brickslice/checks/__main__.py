import sys

from .. import dispatch
from . import hold, sizing

if __name__ == "__main__":
    sys.exit(dispatch("checks", {"hold": hold.main, "sizing": sizing.main}))
