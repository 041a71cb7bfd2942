import sys

from .. import dispatch
from . import timing

if __name__ == "__main__":
    sys.exit(dispatch("block", {"timing": timing.main}))
