# impkit: hbt generators (being written).
