* kvco step case: a step with a unit

Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
.param step = 0.15v
.param code = 0 above = 0
.end
