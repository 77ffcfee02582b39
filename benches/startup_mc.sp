* startup_mc bench

* One copy in sub-band 4 at mid-control; the mismatch sample decides how it starts
Xdut vdd 0 outp outn vmid on on on on ibias vco_core
Xcoil outp outn coil

* supply, reference and band bits ramp together from 0 V at t = 0
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Iref vdd ibias PWL(0 0 {ramp} {iref})
Von on 0 PWL(0 0 {ramp} {vdd})
Vmid vmid 0 {vctrl_mid}

* Find the operating point at rest by gmin stepping alone. With the comb
* varactors, the first Newton solve of mismatch samples 25 and 27 on the
* schematic put unit 4's plates near 250 and 290 V on the bias resistors'
* voltage coefficient, and the transient then stopped at unit 4's gate.
.option noopiter

* divider load and the start-up kick at the end of the ramp
Clp outp 0 {cload}
Cln outn 0 {cload}
Ik outp outn PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)

* The run lasts 200 ns: at tt the envelope then drifts under 0.7 % in 100 ns
* while the varactor's inner nodes finish discharging, which the slower ss
* corner of the startup bench needs 300 ns to reach.
.control
set num_threads=1
tran 20p 200n

* waveform for the envelope post script
let vd = v(outp) - v(outn)
wrdata wave_sb4_mid.txt vd
.endc

.end
