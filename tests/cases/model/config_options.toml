[spice]
options = "method=gear reltol=1e-3 rshunt=1e9"
