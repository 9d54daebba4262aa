"""reStructuredText list tables for the datasheet's generated files."""


def list_table(caption, rows):
    """Lines of a list-table whose first row is its header; an empty cell stays empty."""
    lines = [f".. list-table::{' ' + caption if caption else ''}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines
