* kvco step case: two step lines

Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
.param step = 0.15
.param step = 0.2
.param code = 0 above = 0
.end
