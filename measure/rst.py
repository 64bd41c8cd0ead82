"""Text shared by the generated records: a row's limit in words, and a list-table."""


def unit_of(row):
    return f" {row['unit']}" if "unit" in row else ""


def limit_text(row, with_unit=True):
    """A specification row's limit in words, for example 'at least 10 dB'."""
    unit = unit_of(row) if with_unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def list_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return text + [""]
