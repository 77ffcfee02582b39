* switch_ac bench

* Each unit runs twice, switched in and switched out, with its two top plates
* driven in antiphase as the tank drives them. A single-ended drive would send
* current through the plate shunts to ground, which the tank's virtual ground
* never does.
X1on p1on n1on on vdd 0 switch_unit_1
X1off p1off n1off off vdd 0 switch_unit_1
X2on p2on n2on on vdd 0 switch_unit_2
X2off p2off n2off off vdd 0 switch_unit_2
X3on p3on n3on on vdd 0 switch_unit_3
X3off p3off n3off off vdd 0 switch_unit_3
X4on p4on n4on on vdd 0 switch_unit_4
X4off p4off n4off off vdd 0 switch_unit_4

* supply and select levels
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* antiphase drive, 1 V across each unit, at half the supply as the tank's common mode
Vp1on p1on 0 DC {vdd / 2} AC 0.5
Vn1on n1on 0 DC {vdd / 2} AC 0.5 180
Vp1off p1off 0 DC {vdd / 2} AC 0.5
Vn1off n1off 0 DC {vdd / 2} AC 0.5 180
Vp2on p2on 0 DC {vdd / 2} AC 0.5
Vn2on n2on 0 DC {vdd / 2} AC 0.5 180
Vp2off p2off 0 DC {vdd / 2} AC 0.5
Vn2off n2off 0 DC {vdd / 2} AC 0.5 180
Vp3on p3on 0 DC {vdd / 2} AC 0.5
Vn3on n3on 0 DC {vdd / 2} AC 0.5 180
Vp3off p3off 0 DC {vdd / 2} AC 0.5
Vn3off n3off 0 DC {vdd / 2} AC 0.5 180
Vp4on p4on 0 DC {vdd / 2} AC 0.5
Vn4on n4on 0 DC {vdd / 2} AC 0.5 180
Vp4off p4off 0 DC {vdd / 2} AC 0.5
Vn4off n4off 0 DC {vdd / 2} AC 0.5 180

.control
set num_threads=1

* band edges and centre, 948, 1172 and 1396 MHz
ac lin 3 948e6 1396e6

* Write each unit's differential admittance, on then off. ngspice counts a
* source's current into its positive terminal, so the unit draws its negative.
foreach unit 1 2 3 4
  let y_on = (i(vn{$unit}on) - i(vp{$unit}on)) / 2
  let y_off = (i(vn{$unit}off) - i(vp{$unit}off)) / 2
  wrdata switch_$unit real(y_on) imag(y_on) real(y_off) imag(y_off)
end
.endc

.end
