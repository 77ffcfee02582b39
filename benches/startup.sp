* startup bench

Xdut vdd 0 outp outn vc band band band band ibias vco_core
Xcoil outp outn coil

* supply, reference and band bits ramped from 0 V at t = 0
* (the DC values serve the operating point only)
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Iref vdd ibias DC {iref} PWL(0 0 {ramp} {iref})
Vband band 0 DC {vdd * on} PWL(0 0 {ramp} {vdd * on})
Vc vc 0 {low * vctrl_lo + (1 - low) * vctrl_mid}
.param on = 1 low = 0

* divider load and start-up kick
Clp outp 0 {cload}
Cln outn 0 {cload}
Ik outp outn PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)

* The three starts run one after another, because copies in one transient
* share its time step and the copy at vctrl_lo then stopped on a step too small.
* Each runs 300 ns: the varactor's inner nodes, lifted through their MIMs by the
* supply ramp, discharge through the bias resistors for about 50 ns a time
* constant, and the amplitude falls with them until about 250 ns.
.control
set num_threads=1

* tail drain voltage at the balanced DC point
op
let tail_vds_v = v(xdut.tail)
print tail_vds_v

* sub-band 4 at mid-control
tran 20p 300n
let vd = v(outp) - v(outn)
wrdata wave_sb4_mid.txt vd
meas tran idd avg i(vdd) from=280n to=300n
let idd_ma = -1000 * idd
print idd_ma

* sub-band 4 at vctrl_lo, where the tank loss is highest
alterparam low = 1
reset
tran 20p 300n
let vd = v(outp) - v(outn)
wrdata wave_sb4_lo.txt vd
meas tran idd avg i(vdd) from=280n to=300n
let idd_ma = -1000 * idd
print idd_ma

* sub-band 0 at mid-control, band bits held low
alterparam low = 0
alterparam on = 0
reset
op
let tail_vds_v = v(xdut.tail)
print tail_vds_v
tran 20p 300n
let vd = v(outp) - v(outn)
wrdata wave_sb0_mid.txt vd
meas tran idd avg i(vdd) from=280n to=300n
let idd_ma = -1000 * idd
print idd_ma
.endc

.end
