"""reStructuredText tables"""


def table(header, rows):
    """Lines of a simple table, each column as wide as its widest cell."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]
