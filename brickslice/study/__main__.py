import sys

from .. import dispatch
from . import divergence, kit_netlist, loops

if __name__ == "__main__":
    sys.exit(dispatch("study", {"divergence": divergence.main, "kit-netlist": kit_netlist.main,
                                    "loops": loops.main}))
