[spice]
options = "method=gear
