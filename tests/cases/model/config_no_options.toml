include = "signoff/padphasetemp.limits.toml"

[library]
cells = ["allpass_core"]
