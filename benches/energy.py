import fossa_measure


class EnergyError(Exception):
    pass


# INTEGRALS

def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, ends interpolated."""
    if not stop > start:
        raise EnergyError(f"empty window {start:.4g} s to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise EnergyError(f"window {start:.4g} s to {stop:.4g} s outside the run "
                          f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    points = [(start, fossa_measure.sample(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, fossa_measure.sample(time, values, stop)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2
               for earlier, later in zip(points, points[1:]))


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def write_energy(time, power, window, idle):
    """Energy in the write window, less the idle power over the same time, in joules."""
    start, stop = window
    return integral(time, power, start, stop) - average(time, power, *idle) * (stop - start)


# CHECKS

def word_flipped(columns, time_name, nodes, before, after, vdd):
    """Fails unless every node reads 0 at before and 1 at after."""
    time = columns[time_name]
    for node in nodes:
        values = fossa_measure.column(columns, node)
        levels = [fossa_measure.logic_level(fossa_measure.sample(time, values, at), vdd)
                  for at in (before, after)]
        if levels != [0, 1]:
            raise EnergyError(f"{node} reads {levels[0]} before and {levels[1]} after the write, "
                              "not 0 and 1")


def supply_power(columns, node, source):
    """Power into the macro: the node's voltage times the current its source delivers."""
    voltage = fossa_measure.column(columns, node)
    current = fossa_measure.column(columns, source)
    return [-level * amps for level, amps in zip(voltage, current)]


# SHARES

def group_sums(values, groups, moved=()):
    """Block totals from per-meter figures.

    groups maps a block to its meters. moved lists (meters, source block,
    destination block): the sum of those meters leaves the source and joins the
    destination, so the total over all blocks is unchanged.
    """
    missing = sorted({meter for meters in groups.values() for meter in meters} - set(values))
    if missing:
        raise EnergyError(f"no figure for meter {missing[0]}")
    totals = {block: sum(values[meter] for meter in meters) for block, meters in groups.items()}
    for meters, source, destination in moved:
        absent = [meter for meter in meters if meter not in values]
        if absent:
            raise EnergyError(f"no figure for meter {absent[0]}")
        amount = sum(values[meter] for meter in meters)
        totals[source] -= amount
        totals[destination] += amount
    return totals


def check_sum(shares, total, tolerance=1e-3):
    """Fails unless the shares add up to the total within tolerance, relative."""
    if total == 0:
        raise EnergyError("the whole-macro figure is zero")
    added = sum(shares.values())
    error = (added - total) / total
    if abs(error) > tolerance:
        raise EnergyError(f"the shares add up to {added:.6g} against {total:.6g} "
                          f"({100 * error:+.3f} %)")
    return error
