# Kit cell text for ngspice comparisons

import re

from pinmargin.kit import cell_vt


def kit_cell_text(kit, name: str) -> str:
    """Cut the cell and its PM_ subcircuits from the kit netlist and make only the changes ngspice needs."""
    raw = kit.netlist(cell_vt(name)).read_text()
    pattern = rf"^\.subckt\s+(?:PM_)?{re.escape(name)}(?:%\S*)?\s.*?^\.ends\b[^\n]*"
    blocks = re.findall(pattern, raw, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    text = "\n\n".join(blocks) + "\n"

    # Name devices for the OSDI model and drop W
    text = re.sub(r"^M", "NM", text, flags=re.MULTILINE)
    return re.sub(r"^(NM.*?)\s+W=\S+", r"\1", text, flags=re.MULTILINE)
