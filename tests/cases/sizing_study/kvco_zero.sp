* kvco step case: a zero step

Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
.param step = 0
.param code = 0 above = 0
.end
