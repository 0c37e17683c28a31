# Coil sizes of the datasheet test case

COILS = {
    "ls1": {"w": 6.0, "s": 2.0, "d": 110.0, "nr_r": 5},
    "ld1": {"w": 4.0, "s": 5.0, "d": 250.0, "nr_r": 3},
    "ld2": {"w": 5.0, "s": 5.0, "d": 170.0, "nr_r": 3},
}
