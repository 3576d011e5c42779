* ruddytherm analog supply current, converting and in power-down
.param pd_time=5u sleep_time=95u
.include whole_circuit.inc

.control
set num_threads=1
* ngspice drops trtol to 1 for a deck with XSPICE devices; 7 is its own default for analog devices
set xtrtol=7
save i(vdda)
tran 1u 155u uic

* SUPPLY CURRENT
* A measure that finds nothing keeps its old value, which is set to give a negative current.
let supply_active = 1
let supply_down = 1
* five whole cycles while converting, after the wake-up
meas tran supply_active avg i(vdda) from=45u to=95u
* power-down with the clock still running, from 20 us after pd rises
meas tran supply_down avg i(vdda) from=115u to=155u
let active_ua = -supply_active * 1e6
let powerdown_ua = -supply_down * 1e6
echo "active_ua = $&active_ua"
echo "powerdown_ua = $&powerdown_ua"
.endc
.end
