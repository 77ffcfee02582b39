* kvco bench

* One core runs every sub-band step below and above mid-control, point 2n + 1
* above and 2n below in sub-band n. The transients start as in the band bench.
* Each point also writes its control voltage, from which the post script takes
* the step, so the step is set here alone.
Xdut vdd 0 outp outn vc b3 b2 b1 b0 ibias vco_core
Xcoil outp outn coil
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vc vc 0 {vctrl_mid + (2 * above - 1) * step}
Vb0 b0 0 {vdd * (code > 0)}
Vb1 b1 0 {vdd * (code > 1)}
Vb2 b2 0 {vdd * (code > 2)}
Vb3 b3 0 {vdd * (code > 3)}
.param step = 0.1
.param code = 0 above = 0 preset = 40m

* divider load
Clp outp 0 {cload}
Cln outn 0 {cload}

* preset coil current, released at t = 0
Ipre outn outp DC {preset} PWL(0 {preset} 10p 0)

.control
set num_threads=1
foreach point 0 1 2 3 4 5 6 7 8 9
  let code = floor($point / 2)
  let above = $point - 2 * code
  alterparam code = $&code
  alterparam above = $&above
  reset
  tran 20p 50n
  let vd = v(outp) - v(outn)
  wrdata wave_$point vd
  wrdata vctrl_$point v(vc)
end
.endc

.end
