"""Which mapping the block's synthesis uses with a Liberty file: abc or techmap."""

import argparse
import sys

import liberty


def usable(library):
    """(cell, input count, output functions) of every cell without dont_use."""
    found = []
    for cell in library.groups("cell"):
        if cell.get("dont_use", "false") == "true":
            continue
        inputs, functions = 0, []
        for pin in cell.groups("pin"):
            direction = pin.get("direction")
            if direction is None:
                pin.fail("no direction")
            if direction == "input":
                inputs += 1
            elif pin.get("function") is not None:
                functions.append("".join(pin.get("function").split()))
        found.append((cell.name, inputs, functions))
    return found


def mapping(library):
    # ABC refuses a library of fewer than three usable cell classes, and with an inverter, NAND2
    # and NOR2 but no buffer it fails (status B). Until the library holds an inverter, a buffer
    # and a cell of two inputs, inversions are mapped onto the inverter.
    cells = usable(library)
    if not any(inputs >= 1 for _, inputs, _ in cells):
        raise liberty.LibertyError(f"{library.path}: no usable cell with an input")
    single = {function for _, inputs, functions in cells if inputs == 1 for function in functions}
    wide = any(inputs >= 2 and functions for _, inputs, functions in cells)
    if single & {"!A", "A'"} and "A" in single and wide:
        return "abc"
    return "techmap"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    arguments = parser.parse_args()
    try:
        print(mapping(liberty.read(arguments.liberty)))
    except liberty.LibertyError as error:
        sys.exit(f"block_mapping: {error}")


if __name__ == "__main__":
    main()
