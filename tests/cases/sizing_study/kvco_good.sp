* kvco step case: a step of 0.15 V

Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
.param step = 0.15
.param code = 0 above = 0
.end
