INV1_SIZE_UM = 1.86    # Wn + Wp of sg13g2_inv_1


def cap_from_ratio(ratio, drive_size_um, c_in):
    """Load capacitance in pF for load ratio h, driver size in um and c_in in pF/um."""
    return ratio * drive_size_um * c_in


def ratio_from_cap(cap, drive_size_um, c_in):
    return cap / (drive_size_um * c_in)


def active_multiplier(ratio, drive_size_um, inverter_size_um=INV1_SIZE_UM):
    """How many load inverters of the kit make load ratio ratio for a driver of drive_size_um."""
    return ratio * drive_size_um / inverter_size_um
