Pepcap pseudo-resistor conductance from A to B, block alone
*------------------------------------------------------------------------------
* pseudor.sp    Pseudo-resistor conductance at its operating point
*------------------------------------------------------------------------------
.include cells/pepcap.spice

* gmin sits across every junction, and the one from A to the B well would
* hide a device of a few fS, so it is set far below the channel's 1e-15.
.options gmin=1e-21

* ---------------------------------------------------------------- operating point
* A, B and W near VREF, SETTLE low, OUT at VDD/2
vdd    VDD    0  dc {vdd}
va     A      0  dc {0.3*vdd} ac 1
vb     B      0  dc {0.3*vdd} ac 0
vw     W      0  dc {0.3*vdd}
vset   SETTLE 0  dc 0
vout   OUT    0  dc {0.5*vdd}

xdut   VDD 0 A B W SETTLE          pepcap_pseudor
* well junctions and route loads of the top level, as in the channel
xtop   VDD 0 A OUT B W             pepcap_top

.control
set num_threads=1
op
let supply = v(vdd)
set supply_value = $&supply
ac lin 1 1m 1m
let g_off = real(i(vb)) * 1e12
set g_off_value = $&g_off
alter vset dc = $supply_value
ac lin 1 1m 1m
let g_on = real(i(vb)) * 1e6
echo "g_ps = $g_off_value"
echo "g_settle_us = $&g_on"
.endc
.end
