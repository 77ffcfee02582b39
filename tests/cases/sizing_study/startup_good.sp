* startup case: the bench's form

Xdut vdd 0 outp outn ctl band band band band ibias vco_core
Xcoil outp outn coil
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Iref vdd ibias DC {iref} PWL(0 0 {ramp} {iref})
Vband band 0 DC {vdd * on} PWL(0 0 {ramp} {vdd * on})
Vcontrol ctl 0 {vctrl_mid}
.param on = 1
Ik outp outn PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)

.control
set num_threads=1
tran 20p 150n
meas tran idd avg i(vdd) from=130n to=150n
alterparam on = 0
reset
tran  20p  150n
meas tran idd avg i(vdd) from=130n  to=150n
.endc

.end
