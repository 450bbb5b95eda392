# run by klayout -zz -rd spec=FILE -rd out=FILE; one device variant at a time
import json
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
devices = pya.Library.library_by_name("SG13_dev")

for name, (pcell, params) in json.load(open(spec)).items():
    declaration = devices.layout().pcell_declaration(pcell)
    variant = layout.add_pcell_variant(devices, declaration.id(), params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant, pya.Trans()))
    cell.flatten(True)

    # the pcells' own pin shapes would read as ports of the block
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 2:
            cell.shapes(index).clear()

layout.write(out)
