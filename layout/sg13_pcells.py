# Static copies of SG13_dev PCells, run by gc_integrator.py through klayout -zz with -rd spec=JSON -rd out=GDS
import json

import pya

spec = json.loads(open(spec).read())  # noqa: F821

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

proxies = []
for name, device, params in spec:
    proxy = layout.create_cell(device, "SG13_dev", params)
    if proxy is None:
        raise SystemExit(f"SG13_dev has no PCell {device}")
    static = layout.create_cell(name)
    static.copy_tree(proxy)
    proxies.append(proxy.cell_index())

for index in proxies:
    layout.delete_cell(index)

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821
