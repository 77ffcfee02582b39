# Study test limits: a supply with a unit after it
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vctrl_lo = 0.3, vctrl_mid = 1.6, vctrl_hi = 3.0, iref = 40e-6, cload = 60e-15, ramp = 12e-9, kick = 2e-16}

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0 V
temp = 85
res = "high"
cap = "high"
params = {vctrl_lo = 0.35, vctrl_mid = 1.45, vctrl_hi = 2.65, iref = 45e-6, cload = 55e-15, ramp = 11e-9, kick = 3e-16}

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"
params = {vctrl_lo = 0.25, vctrl_mid = 1.85, vctrl_hi = 3.35, iref = 55e-6, cload = 45e-15, ramp = 9e-9, kick = 4e-16}

[[spec]]
name = "kvco"
figure = "kvco.kvco_mhz_per_v"
min = 20
max = 80
corners = ["tt", "ss"]
stretch = true
