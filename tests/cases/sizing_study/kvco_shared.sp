* kvco step case: the step among other parameters

Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
.param code = 0 step = 0.15
.param code = 0 above = 0
.end
