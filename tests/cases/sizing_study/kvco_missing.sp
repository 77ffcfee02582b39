* kvco step case: no step line

Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
.param code = 0 above = 0
.end
