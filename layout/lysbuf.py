import sys

import devices
from bias import bias
from input import input_block
from output import classab, output
from protect import protect

OUT = devices.ROOT / "build" / "gds"
BLOCKS = {"lysbuf_protect": protect, "lysbuf_bias": bias, "lysbuf_input": input_block,
          "lysbuf_classab": classab, "lysbuf_output": output}


def main(names):
    for name in names or BLOCKS:
        devices.write(BLOCKS[name](), OUT / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
