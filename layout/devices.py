# Kit device cells for one drawn cell

from pathlib import Path

import pya


# Each line of CELL.devices names a variant and its PCell, then the
# parameters that differ from the PCell's defaults, as in
#   driver npn13G2 Nx=10
# Sizes are strings with their unit (w=9u), as the kit's PCells expect.
def read_table(path):
    variants = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2:
            raise SystemExit(f"{path}:{number}: a variant needs a name and a PCell")
        parameters = {}
        for word in words[2:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise SystemExit(f"{path}:{number}: {word} is not key=value")
            parameters[key] = int(value) if value.isdigit() else value
        variants.append((words[0], words[1], parameters))
    return variants


def main():
    cell, table, out = arguments()
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("the kit's SG13_dev PCell library is not loaded")
    layout = pya.Layout()
    layout.dbu = 0.001

    # make one static cell per variant, named after the drawn cell
    for name, pcell, parameters in read_table(Path(table)):
        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        values = {item.name: item.default for item in declaration.get_parameters()}
        unknown = set(parameters) - set(values)
        if unknown:
            raise SystemExit(f"{pcell} has no parameter {', '.join(sorted(unknown))}")
        values.update(parameters)
        variant = layout.add_pcell_variant(library, declaration.id(), values)
        static = layout.cell(layout.convert_cell_to_static(variant))
        static.name = f"{cell}_{name}"
        print(f"devices: {static.name} {pcell} {parameters} box {static.dbbox()}")

    # drop the library proxies and keep only the static copies
    for index in [c.cell_index() for c in layout.each_cell() if c.is_proxy()]:
        layout.delete_cell(index)
    layout.write(out)
    print(f"devices: wrote {out}")


# klayout -rd passes its arguments as globals
def arguments():
    try:
        return CELL, TABLE, OUT  # noqa: F821
    except NameError:
        raise SystemExit("usage: klayout -zz -rd CELL=... -rd TABLE=... -rd OUT=... -r devices.py")


main()
