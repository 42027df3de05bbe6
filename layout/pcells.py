import json
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request, path):
    # one device a process, as the kit's PCells are run one at a time
    name, pcell, params = request["name"], request["pcell"], request["params"]
    library = pya.Library.library_by_name("SG13_dev")
    if library.layout().pcell_declaration(pcell) is None:
        sys.exit(f"no PCell {pcell} in SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"{pcell} {params} drew nothing")
    options = pya.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    layout.write(path + ".part", options)
    os.replace(path + ".part", path)


if __name__ == "__main__":
    main(json.loads(sys.argv[1]), sys.argv[2])
