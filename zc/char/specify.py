# =============================================================================
# zc/char/specify.py  specify block of the Verilog model
# =============================================================================

import re

from . import grid

INDEX_SLEW_NS = grid.SLEWS_NS[1]
SPECIFY = re.compile(r"\n?[ \t]*specify\b.*?\bendspecify[ \t]*\n", re.DOTALL)
END = re.compile(r"^[ \t]*endmodule\b", re.MULTILINE)


class SpecifyError(Exception):
    pass


def table_value(arc, kind, slew, load):
    try:
        row = arc["slews_ns"].index(slew)
        column = arc["loads_pf"].index(load)
    except ValueError:
        raise SpecifyError(f"{arc['input']}: the table has no point at {slew} ns, {load} pF") from None
    return arc["tables"][kind][row][column]


def delay_text(arc, kind, slew, load):
    value = table_value(arc, kind, slew, load)
    text = f"{value:.4f}"
    values = [entry for row in arc["tables"][kind] for entry in row]
    if not min(values) <= float(text) <= max(values):
        raise SpecifyError(f"{arc['input']} {kind}: {text} ns lies outside its table")
    return text


def point_of(record):
    # the kit's second input transition and the middle of the cell's own load index
    loads = record.get("loads_pf")
    if not loads:
        raise SpecifyError(f"{record.get('cell')}: the record has no load index")
    return INDEX_SLEW_NS, loads[len(loads) // 2]


def specify_lines(record, slew=None, load=None):
    if slew is None or load is None:
        slew, load = point_of(record)
    lines = ["\tspecify",
             f"\t\t// {record['corner']['name']} tables at input transition {slew} ns and load {load} pF"]
    for output in record["outputs"]:
        for arc in output["arcs"]:
            rise = delay_text(arc, "cell_rise", slew, load)
            fall = delay_text(arc, "cell_fall", slew, load)
            for state in arc["side_states"]:
                path = f"({arc['input']} => {output['name']}) = ({rise}, {fall});"
                condition = state["verilog"]
                lines.append(f"\t\tif ({condition}) {path}" if condition else f"\t\t{path}")
    lines.append("\tendspecify")
    return lines


def with_specify(model, record, slew=None, load=None):
    text = SPECIFY.sub("\n", model)
    ends = list(END.finditer(text))
    if len(ends) != 1:
        raise SpecifyError(f"the model has {len(ends)} endmodule lines, not one")
    block = "\n".join(specify_lines(record, slew, load)) + "\n\n"
    at = ends[0].start()
    before = text[:at].rstrip("\n") + "\n\n"
    return before + block + text[at:]
