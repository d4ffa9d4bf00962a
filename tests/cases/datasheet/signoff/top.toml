include = "signoff/top.limits.toml"

[[cell]]
name = "dco"
layout = "build/dco.gds"

[[bench]]
name = "amp"
command = "python3 -m amp"
cell = ["amp", "dco"]

[[spec]]
name = "delay"
about = "delay"
figure = "amp.delay_ps"
max = 300
unit = "ps"
stretch = true

[[spec]]
name = "noise"
about = "input noise"
figure = "amp.noise_uv"
max = 50
unit = "uV"
