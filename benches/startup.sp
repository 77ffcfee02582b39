* startup bench

* One core starts three times: sub-band 4 at mid-control, sub-band 4 at the low
* end of the control range, where the tank loss is highest, and sub-band 0 at
* mid-control. The runs are sequential because three copies in one transient
* share its time step, and at tt the copy at vctrl_lo then stopped on a step
* too small.
Xdut vdd 0 outp outn vc band band band band ibias vco_core
Xcoil outp outn coil

* Supply, reference and band bits ramp together from 0 V at t = 0. The DC
* values serve the operating point only; the transient starts from the ramps.
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Iref vdd ibias DC {iref} PWL(0 0 {ramp} {iref})
Vband band 0 DC {vdd * on} PWL(0 0 {ramp} {vdd * on})
Vc vc 0 {low * vctrl_lo + (1 - low) * vctrl_mid}
.param on = 1 low = 0

* divider load and the start-up kick at the end of the ramp
Clp outp 0 {cload}
Cln outn 0 {cload}
Ik outp outn PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)

.control
set num_threads=1

* tail drain voltage at the DC point, where the pair sits balanced
op
let tail_vds_v = v(xdut.tail)
print tail_vds_v

* sub-band 4 at mid-control
tran 20p 120n
let vd = v(outp) - v(outn)
wrdata wave_sb4_mid.txt vd
meas tran idd avg i(vdd) from=100n to=120n
let idd_ma = -1000 * idd
print idd_ma

* sub-band 4 at vctrl_lo
alterparam low = 1
reset
tran 20p 120n
let vd = v(outp) - v(outn)
wrdata wave_sb4_lo.txt vd
meas tran idd avg i(vdd) from=100n to=120n
let idd_ma = -1000 * idd
print idd_ma

* sub-band 0 at mid-control, band bits held low
alterparam low = 0
alterparam on = 0
reset
op
let tail_vds_v = v(xdut.tail)
print tail_vds_v
tran 20p 120n
let vd = v(outp) - v(outn)
wrdata wave_sb0_mid.txt vd
meas tran idd avg i(vdd) from=100n to=120n
let idd_ma = -1000 * idd
print idd_ma
.endc

.end
