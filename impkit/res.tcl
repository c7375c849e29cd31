# impkit: res generators (being written).
