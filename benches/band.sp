* band bench

* One core runs every sub-band at both ends of the control range, point 2n + 1
* at the top and 2n at the bottom of sub-band n. Each transient starts from the
* operating point with a current in the coil, so outp equals outn and the
* varactor's inner nodes sit at their DC bias when the swing begins.
Xdut vdd 0 outp outn vc b3 b2 b1 b0 ibias vco_core
Xcoil outp outn coil
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vc vc 0 {top * vctrl_hi + (1 - top) * vctrl_lo}
Vb0 b0 0 {vdd * (code > 0)}
Vb1 b1 0 {vdd * (code > 1)}
Vb2 b2 0 {vdd * (code > 2)}
Vb3 b3 0 {vdd * (code > 3)}
.param code = 0 top = 0 preset = 40m

* divider load
Clp outp 0 {cload}
Cln outn 0 {cload}

* Preset coil current, released at t = 0. 40 mA in the 4.5 nH coil starts a
* swing of about 1.1 V, inside the range that every corner settles to.
Ipre outn outp DC {preset} PWL(0 {preset} 10p 0)

* admittance probe across the tank, and the coil's series branch alone
Iac outn outp DC 0 AC 1
Xbranch branch 0 coil_branch
Vbranch branch 0 DC 0 AC 1

.control
set num_threads=1
foreach point 0 1 2 3 4 5 6 7 8 9
  let code = floor($point / 2)
  let top = $point - 2 * code
  alterparam code = $&code
  alterparam top = $&top
  reset

  * admittance at the operating point, for the LC estimate
  ac lin 101 0.7g 1.7g
  let y = 1 / (v(outp) - v(outn))
  let zb = -1 / i(vbranch)
  wrdata ac_$point real(y) imag(y) real(zb) imag(zb)

  * swing for the crossings, the drift check and the FFT
  tran 20p 50n
  let vd = v(outp) - v(outn)
  wrdata wave_$point vd
end
.endc

.end
