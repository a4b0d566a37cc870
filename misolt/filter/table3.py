"""Capacitor columns SBLP1 and SODLP1 of the BITAS paper, Table III, as published.

Labels missing from a column (printed as a dash) are left out. The paper
derived them for fc = 3.4 kHz and fs = 32 kHz from the prototype CC 052548.
"""

SBLP1 = {
    "C1": 2.1299, "C2": 2.1299, "C3": 3.8760, "C4": 1.2442, "C5": 1.0, "C6": 1.065,
    "C7": 2.0, "C8": 1.065, "C9": 8.869, "C10": 1.2442, "C11": 1.7209, "C12": 1.0,
    "C13": 1.065, "C14": 1.0, "C15": 4.157, "C16": 1.7209, "C17": 2.0, "C18": 2.426,
    "C19": 2.278, "C20": 1.0, "C21": 1.0, "C22": 2.1299,
}

SODLP1 = {
    "C1": 1.2259, "C2": 2.116, "C3": 3.8507, "C4": 1.0738, "C5": 2.7859, "C6": 3.4154,
    "C7": 1.0, "C8": 3.438, "C9": 8.9276, "C10": 1.0809, "C11": 1.7374, "C12": 3.4814,
    "C13": 3.6965, "C14": 2.9955, "C15": 2.0785, "C16": 1.0, "C17": 1.0, "C18": 1.4056,
    "C19": 1.9789, "C20": 1.0, "C21": 1.0, "C22": 1.2340,
}

# the design frequencies of the published columns (section VIII)
FC_HZ = 3.4e3
FS_HZ = 32e3

# fc/fs and t that the architecture gives by hand from C4, C10, C11 and C16
HAND_T = 0.34675
HAND_RATIO = 0.10624
