def row(text, heading, corner):
    """The fields after the corner's name in the table under a heading of a record."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    for line in lines[start + 2:]:
        if line.split()[0] == corner:
            return line.split()[1:]
    raise AssertionError(f"no row {corner} under {heading}")
