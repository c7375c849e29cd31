# impkit: cap generators (being written).
