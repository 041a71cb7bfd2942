import sys

from .. import dispatch
from . import divergence

if __name__ == "__main__":
    sys.exit(dispatch("study", {"divergence": divergence.main}))
