import sys

from .. import dispatch
from . import verilog

if __name__ == "__main__":
    sys.exit(dispatch("views", {"verilog": verilog.main}))
