.. Written by doc/bank_datasheet.tcl from the post logs of signoff run signoff/bank.toml; do not edit.

Bank datasheet
==============

Every figure below was printed by ``signoff run signoff/bank.toml`` on the extracted cells, in
the post log of its bench at each corner (``build/signoff/bank/spec/BENCH/CORNER/post.log``).
The switch units are driven in antiphase at 1172 MHz with the unit switched in and out, and
R_on comes from a DC run of the switch alone. Every varactor figure is read at vctrl_lo,
vctrl_mid and vctrl_hi on the unit's capacitance-only extraction, which ties each junction's
anode to vss and so leaves out the comb's anode path of 0.4651 ohm (``tests/anode_path.test``,
anode-unit-budget). Run ``make datasheet`` after the sign-off run to renew this page.

switch_unit_1
-------------

.. list-table:: switch_unit_1, switch_ac
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - on-state Q
     - 37.53
     - 25.07
     - 57.15
   * - C on (fF)
     - 682.1
     - 761.7
     - 606.4
   * - C off (fF)
     - 124.6
     - 128.4
     - 120.7
   * - wiring in C off (fF)
     - 50.4
     - 51.6
     - 49.0
   * - Con/Coff
     - 5.473
     - 5.930
     - 5.024
   * - R_on (ohm)
     - 5.379
     - 7.198
     - 3.978

switch_unit_2
-------------

.. list-table:: switch_unit_2, switch_ac
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - on-state Q
     - 39.04
     - 26.08
     - 59.46
   * - C on (fF)
     - 655.8
     - 732.4
     - 582.9
   * - C off (fF)
     - 123.6
     - 127.4
     - 119.6
   * - wiring in C off (fF)
     - 49.7
     - 51.0
     - 48.3
   * - Con/Coff
     - 5.306
     - 5.748
     - 4.874
   * - R_on (ohm)
     - 5.379
     - 7.198
     - 3.978

switch_unit_3
-------------

.. list-table:: switch_unit_3, switch_ac
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - on-state Q
     - 40.32
     - 26.93
     - 61.42
   * - C on (fF)
     - 635.1
     - 709.4
     - 564.4
   * - C off (fF)
     - 122.7
     - 126.6
     - 118.7
   * - wiring in C off (fF)
     - 49.1
     - 50.4
     - 47.7
   * - Con/Coff
     - 5.175
     - 5.604
     - 4.756
   * - R_on (ohm)
     - 5.379
     - 7.198
     - 3.978

switch_unit_4
-------------

.. list-table:: switch_unit_4, switch_ac
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - on-state Q
     - 42.18
     - 28.17
     - 64.26
   * - C on (fF)
     - 607.1
     - 678.4
     - 539.5
   * - C off (fF)
     - 121.5
     - 125.4
     - 117.4
   * - wiring in C off (fF)
     - 48.3
     - 49.6
     - 46.8
   * - Con/Coff
     - 4.998
     - 5.410
     - 4.596
   * - R_on (ohm)
     - 5.379
     - 7.198
     - 3.978

varactor_unit
-------------

.. list-table:: varactor_unit, varactor_ac
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - Q at vctrl_mid
     - 19.49
     - 25.92
     - 13.90
   * - C max (pF)
     - 5.5767
     - 6.4168
     - 4.6849
   * - C min (pF)
     - 3.7607
     - 4.3235
     - 3.1905
   * - Cmax/Cmin
     - 1.4829
     - 1.4842
     - 1.4684
   * - bias resistor (ohm)
     - 508.2
     - 582.2
     - 434.4
