* varactor_ac bench

* One unit at each end of the control range and one at mid-control
Xlo outlo clo 0 varactor_unit
Xmid outmid cmid 0 varactor_unit
Xhi outhi chi 0 varactor_unit
Vclo clo 0 {vctrl_lo}
Vcmid cmid 0 {vctrl_mid}
Vchi chi 0 {vctrl_hi}

* coupling plate drive, at half the supply as the tank's common mode
Vlo outlo 0 DC {vdd / 2} AC 1
Vmid outmid 0 DC {vdd / 2} AC 1
Vhi outhi 0 DC {vdd / 2} AC 1

.control
set num_threads=1

* band edges and centre, 948, 1172 and 1396 MHz
ac lin 3 948e6 1396e6

* Write each unit's admittance. ngspice counts a source's current into its
* positive terminal, so the unit draws its negative.
foreach point lo mid hi
  let y = -i(v{$point})
  wrdata varactor_$point real(y) imag(y)
end
.endc

.end
