def cap_from_ratio(ratio, drive_size, c_in):
    """Load capacitance in pF for load ratio h, a driver's size in the kit's size unit and c_in in pF per
    size unit."""
    return ratio * drive_size * c_in


def ratio_from_cap(cap, drive_size, c_in):
    return cap / (drive_size * c_in)


def active_multiplier(ratio, drive_size, inverter_size):
    """How many load inverters of the kit make load ratio ratio for a driver of drive_size."""
    return ratio * drive_size / inverter_size
