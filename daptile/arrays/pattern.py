# ----------------------------------------------------------------------------
# pattern.py: common-centroid and in-order unit patterns
# ----------------------------------------------------------------------------


class PatternError(ValueError):
    pass


def common_centroid(units, rows, columns):
    """Place device units on a rows by columns grid, point-symmetric about the centre.

    units maps each device to its unit count, in the order the devices should
    be interleaved. A unit at (r, c) always has a twin of the same device at
    (rows-1-r, columns-1-c), so every device's centroid is the grid centre in
    both axes. A device with one unit may take the centre cell of an odd by odd
    grid; any other odd count is refused. Cells left over are None.
    """
    if not units:
        raise PatternError("no device to place")
    if rows < 1 or columns < 1:
        raise PatternError(f"grid of {rows} by {columns} has no cells")
    total = sum(units.values())
    if total > rows * columns:
        raise PatternError(f"{total} units do not fit a {rows} by {columns} grid")

    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    grid = [[None] * columns for _ in range(rows)]
    pairs = {}
    for device, count in units.items():
        if count < 1:
            raise PatternError(f"device {device} has {count} units")
        if count % 2:
            if count != 1:
                raise PatternError(f"device {device} has an odd count of {count} "
                                   f"units and cannot be common-centroid")
            if centre is None:
                raise PatternError(f"device {device} has one unit but the "
                                   f"{rows} by {columns} grid has no centre cell")
            if grid[centre[0]][centre[1]] is not None:
                raise PatternError(f"device {device} and "
                                   f"{grid[centre[0]][centre[1]]} both need the centre")
            grid[centre[0]][centre[1]] = device
        pairs[device] = count // 2

    # the first half of the grid in a snake order, each cell with its twin
    half = []
    for row in range(rows):
        order = range(columns) if row % 2 == 0 else range(columns - 1, -1, -1)
        for column in order:
            twin = (rows - 1 - row, columns - 1 - column)
            if (row, column) < twin:
                half.append((row, column))

    # deal the pairs round the devices so that they interleave
    queue = []
    remaining = dict(pairs)
    while any(remaining.values()):
        for device in units:
            if remaining[device]:
                queue.append(device)
                remaining[device] -= 1
    slots = [cell for cell in half if grid[cell[0]][cell[1]] is None]
    for device, (row, column) in zip(queue, slots):
        grid[row][column] = device
        grid[rows - 1 - row][columns - 1 - column] = device
    return grid


def in_order(units, rows, columns):
    """Place device units on a rows by columns grid in the order given.

    The units of the first device fill row 0 from the left, the next device
    follows on, and each row starts where the one below it ended. Any count
    is taken, since no centroid is kept. Cells left over are None.
    """
    if not units:
        raise PatternError("no device to place")
    if rows < 1 or columns < 1:
        raise PatternError(f"grid of {rows} by {columns} has no cells")
    for device, count in units.items():
        if count < 1:
            raise PatternError(f"device {device} has {count} units")
    total = sum(units.values())
    if total > rows * columns:
        raise PatternError(f"{total} units do not fit a {rows} by {columns} grid")

    cells = [device for device, count in units.items() for _ in range(count)]
    cells += [None] * (rows * columns - total)
    return [cells[row * columns:(row + 1) * columns] for row in range(rows)]


def choose_grid(units, matched=True):
    """The smallest grid, closest to square, that the pattern fills.

    Grids are tried by cell count, then by the difference of rows and
    columns, with no more rows than columns (a row costs its two routing
    channels). A matched grid must hold a common_centroid pattern, and the
    search stops at four times the unit count plus one centre, past which
    no grid holds a pattern that a smaller one refused. An unmatched grid
    holds the units in_order, so the first cell count is the unit count.
    """
    if not units:
        raise PatternError("no device to place")
    total = sum(units.values())
    if total < 1:
        raise PatternError(f"{total} units have no grid")
    place = common_centroid if matched else in_order
    reasons = []
    for cells in range(total, 4 * total + 2):
        shapes = [(rows, cells // rows) for rows in range(1, cells + 1)
                  if cells % rows == 0 and rows <= cells // rows]
        for rows, columns in sorted(shapes, key=lambda shape: shape[1] - shape[0]):
            try:
                place(units, rows, columns)
            except PatternError as error:
                reasons.append(str(error))
                continue
            return rows, columns
    raise PatternError(f"no grid holds the units: {reasons[-1]}")


def centroid(grid, device):
    """Mean (row, column) of a device's units."""
    cells = [(r, c) for r, line in enumerate(grid) for c, name in enumerate(line)
             if name == device]
    if not cells:
        raise PatternError(f"device {device} is not in the pattern")
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))
