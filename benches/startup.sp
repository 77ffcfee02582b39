* startup bench

* Three copies start together: sub-band 4 at mid-control, sub-band 4 at the
* low end of the control range, and sub-band 0 at mid-control. Each has its
* own supply so that its current is measured alone.

Xsb4_mid vdd1 0 outp1 outn1 vmid on1 on1 on1 on1 ibias1 vco_core
Xsb4_lo vdd2 0 outp2 outn2 vlo on2 on2 on2 on2 ibias2 vco_core
Xsb0_mid vdd3 0 outp3 outn3 vmid 0 0 0 0 ibias3 vco_core
Xcoil1 outp1 outn1 coil
Xcoil2 outp2 outn2 coil
Xcoil3 outp3 outn3 coil

* supply, reference and band bits ramp together from 0 V at t = 0
Vdd1 vdd1 0 PWL(0 0 {ramp} {vdd})
Vdd2 vdd2 0 PWL(0 0 {ramp} {vdd})
Vdd3 vdd3 0 PWL(0 0 {ramp} {vdd})
Iref1 vdd1 ibias1 PWL(0 0 {ramp} {iref})
Iref2 vdd2 ibias2 PWL(0 0 {ramp} {iref})
Iref3 vdd3 ibias3 PWL(0 0 {ramp} {iref})
Von1 on1 0 PWL(0 0 {ramp} {vdd})
Von2 on2 0 PWL(0 0 {ramp} {vdd})
Vmid vmid 0 {vctrl_mid}
Vlo vlo 0 {vctrl_lo}

* divider load and the start-up kick at the end of the ramp
Cl1p outp1 0 {cload}
Cl1n outn1 0 {cload}
Cl2p outp2 0 {cload}
Cl2n outn2 0 {cload}
Cl3p outp3 0 {cload}
Cl3n outn3 0 {cload}
Ik1 outp1 outn1 PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)
Ik2 outp2 outn2 PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)
Ik3 outp3 outn3 PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)

.control
set num_threads=1
tran 20p 120n

* waveforms for the envelope post script
let vd1 = v(outp1) - v(outn1)
let vd2 = v(outp2) - v(outn2)
let vd3 = v(outp3) - v(outn3)
wrdata wave_sb4_mid.txt vd1
wrdata wave_sb4_lo.txt vd2
wrdata wave_sb0_mid.txt vd3

* supply current over the last 20 ns, reference included
meas tran idd1 avg i(vdd1) from=100n to=120n
meas tran idd2 avg i(vdd2) from=100n to=120n
meas tran idd3 avg i(vdd3) from=100n to=120n
let idd_ma = -1000 * idd1
print idd_ma
let idd_ma = -1000 * idd2
print idd_ma
let idd_ma = -1000 * idd3
print idd_ma

* tail drain voltage at the DC point, before the oscillation has grown
meas tran tail1 find v(xsb4_mid.tail) at=12n
meas tran tail3 find v(xsb0_mid.tail) at=12n
let tail_vds_v = tail1
print tail_vds_v
let tail_vds_v = tail3
print tail_vds_v
.endc

.end
