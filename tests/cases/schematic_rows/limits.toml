# Schematic rows case limits, hand-written
kind = "analog"

[[corner]]
name = "tt"
params = {vctrl_lo = 0.3}

[[spec]]
name = "amplitude"
figure = "startup.amplitude_v"
min = 0.6
about = "differential peak amplitude in steady state"

[[spec]]
name = "amplitude_mc"
figure = "startup_mc.amplitude_v"
min = 0.6
samples = 40

[[spec]]
name = "model_agreement"
figure = "band.model_error_pct"
max = 2
about = "Verilog-A frequency against the transistor sweep"

[[spec]]
name = "band_low"
figure = "band.fmin_mhz"
max = 948
stretch = true
